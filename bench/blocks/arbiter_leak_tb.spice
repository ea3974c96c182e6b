GIGSO gigso_arbiter power-down leakage, device by device
* Run from the repository root: ngspice -b bench/blocks/arbiter_leak_tb.spice
* In power-down both spines and the enable are low. The trim code is 4, so t2
* is high and the other trim switches are off.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vsup=1.98
.include spice/gigso_arbiter.spice

vsup vdda 0 {vsup}
vt2 t2 0 {vsup}
xarb 0 0 ya yb 0 0 0 t2 vdda 0 gigso_arbiter wa=3.35 wb=2.7

.control
set num_threads=1
op

* drain current of every device, positive into the drain (nA)
let current = @m.xarb.xpa1.msky130_fd_pr__pfet_01v8[id]/1n
echo "xpa1_na = $&current"
let current = @m.xarb.xpa2.msky130_fd_pr__pfet_01v8_lvt[id]/1n
echo "xpa2_na = $&current"
let current = @m.xarb.xna1.msky130_fd_pr__nfet_01v8[id]/1n
echo "xna1_na = $&current"
let current = @m.xarb.xna2.msky130_fd_pr__nfet_01v8[id]/1n
echo "xna2_na = $&current"
let current = @m.xarb.xna3.msky130_fd_pr__nfet_01v8[id]/1n
echo "xna3_na = $&current"
let current = @m.xarb.xpb1.msky130_fd_pr__pfet_01v8[id]/1n
echo "xpb1_na = $&current"
let current = @m.xarb.xpb2.msky130_fd_pr__pfet_01v8_lvt[id]/1n
echo "xpb2_na = $&current"
let current = @m.xarb.xnb1.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnb1_na = $&current"
let current = @m.xarb.xnb2.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnb2_na = $&current"
let current = @m.xarb.xnb3.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnb3_na = $&current"
let current = @m.xarb.xnt0.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnt0_na = $&current"
let current = @m.xarb.xnt1.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnt1_na = $&current"
let current = @m.xarb.xnt2.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnt2_na = $&current"
let current = @m.xarb.xnc0.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnc0_na = $&current"
let current = @m.xarb.xnc1.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnc1_na = $&current"
let current = @m.xarb.xnc2.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnc2_na = $&current"
let current = @m.xarb.xnd0.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnd0_na = $&current"
let current = @m.xarb.xnd1.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnd1_na = $&current"
let current = @m.xarb.xnd2.msky130_fd_pr__nfet_01v8[id]/1n
echo "xnd2_na = $&current"
let current = @m.xarb.xne0.msky130_fd_pr__nfet_01v8[id]/1n
echo "xne0_na = $&current"
let current = @m.xarb.xne1.msky130_fd_pr__nfet_01v8[id]/1n
echo "xne1_na = $&current"
let current = @m.xarb.xne2.msky130_fd_pr__nfet_01v8[id]/1n
echo "xne2_na = $&current"
let current = @m.xarb.xfap.msky130_fd_pr__pfet_01v8_lvt[id]/1n
echo "xfap_na = $&current"
let current = @m.xarb.xfan.msky130_fd_pr__nfet_01v8[id]/1n
echo "xfan_na = $&current"
let current = @m.xarb.xfaf.msky130_fd_pr__nfet_01v8[id]/1n
echo "xfaf_na = $&current"
let current = @m.xarb.xfbp.msky130_fd_pr__pfet_01v8_lvt[id]/1n
echo "xfbp_na = $&current"
let current = @m.xarb.xfbn.msky130_fd_pr__nfet_01v8[id]/1n
echo "xfbn_na = $&current"
let current = @m.xarb.xfbf.msky130_fd_pr__nfet_01v8[id]/1n
echo "xfbf_na = $&current"
let supply_na = -i(vsup)/1n
echo "supply_na = $&supply_na"
print v(xarb.qa) v(xarb.qb) v(ya) v(yb)
.endc
.end
