GIGSO calibration windows: cycle counts of all eight arbiters against REF1 and REF2
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

* event helpers
.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))

* calibration windows
* Window w opens at tw + w*wlen with d = +60 ps (+62 ps in windows 2 and 3)
* and runs ncyc cycles of oscA (1 ns) against oscB (996 ps), so d falls by
* 4 ps a cycle. SCLK (M = 1) rises 350 ps after oscA. Windows 0 and 2 count
* against REF1, windows 1 and 3 against REF2. Before trim only the first two
* run (nwin 2).
.param tw=6n wlen=42n ncyc=36
.csparam nwin=4
.func osc(x, t0, period, n) = ((x >= t0) && (x < t0 + n*period))*pulse(x - t0 - floor((x - t0)/period)*period, 0, period/2 - 50p)
.func osca(x) = osc(x, tw, 1n, ncyc) + osc(x, tw + wlen, 1n, ncyc) + osc(x, tw + 2*wlen, 1n, ncyc) + osc(x, tw + 3*wlen, 1n, ncyc)
.func oscb(x) = osc(x, tw + 60p, 996p, ncyc) + osc(x, tw + wlen + 60p, 996p, ncyc) + osc(x, tw + 2*wlen + 62p, 996p, ncyc) + osc(x, tw + 3*wlen + 62p, 996p, ncyc)
.func sclkwin(x, t0) = osc(x, t0 - 3.5n, 1n, 1) + osc(x, t0 + 350p, 1n, ncyc)
.func sclk(x) = sclkwin(x, tw) + sclkwin(x, tw + wlen) + sclkwin(x, tw + 2*wlen) + sclkwin(x, tw + 3*wlen)

bstart start_src 0 v = {vdd} * osca(time)
bstop stop_src 0 v = {vdd} * oscb(time)
bsclk sclk_src 0 v = {vdd} * sclk(time)
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vcal cal_src 0 {vdd}
vrefsel refsel_src 0 pwl 0 0 {tw + wlen - 3n} 0 {tw + wlen - 3n + 50p} {vdd}
+ {tw + 2*wlen - 3n} {vdd} {tw + 2*wlen - 3n + 50p} 0 {tw + 3*wlen - 3n} 0 {tw + 3*wlen - 3n + 50p} {vdd}

* counting logic
* Eight gigso_count copies, one per arbiter, capture CODE and REF on VALID.
* Each window is preceded by a restart and followed by a report, which
* prints the running counts. The restart is synchronous, so one SCLK pulse
* falls inside it.
vrstn rstn 0 pwl 0 0 3n 0 3.05n {vdd}
vrestart restart 0 pwl 0 0 {tw - 3.8n} 0 {tw - 3.8n + 50p} {vdd} {tw - 1n} {vdd} {tw - 1n + 50p} 0
+ {tw + wlen - 3.8n} 0 {tw + wlen - 3.8n + 50p} {vdd} {tw + wlen - 1n} {vdd} {tw + wlen - 1n + 50p} 0
+ {tw + 2*wlen - 3.8n} 0 {tw + 2*wlen - 3.8n + 50p} {vdd} {tw + 2*wlen - 1n} {vdd} {tw + 2*wlen - 1n + 50p} 0
+ {tw + 3*wlen - 3.8n} 0 {tw + 3*wlen - 3.8n + 50p} {vdd} {tw + 3*wlen - 1n} {vdd} {tw + 3*wlen - 1n + 50p} 0
vreport report 0 pwl 0 0 {tw + ncyc*1n + 1n} 0 {tw + ncyc*1n + 1n + 50p} {vdd} {tw + ncyc*1n + 2n} {vdd} {tw + ncyc*1n + 2n + 50p} 0
+ {tw + wlen + ncyc*1n + 1n} 0 {tw + wlen + ncyc*1n + 1n + 50p} {vdd} {tw + wlen + ncyc*1n + 2n} {vdd} {tw + wlen + ncyc*1n + 2n + 50p} 0
+ {tw + 2*wlen + ncyc*1n + 1n} 0 {tw + 2*wlen + ncyc*1n + 1n + 50p} {vdd} {tw + 2*wlen + ncyc*1n + 2n} {vdd} {tw + 2*wlen + ncyc*1n + 2n + 50p} 0
+ {tw + 3*wlen + ncyc*1n + 1n} 0 {tw + 3*wlen + ncyc*1n + 1n + 50p} {vdd} {tw + 3*wlen + ncyc*1n + 2n} {vdd} {tw + 3*wlen + ncyc*1n + 2n + 50p} 0
aadc [valid rstn restart code0 code1 code2 code3 code4 code5 code6 code7 ref report] [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport] adc
.model adc adc_bridge(in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=1p fall_delay=1p)
acount [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport] [seen0 seen1 seen2 seen3 seen4 seen5 seen6 seen7] count8
.model count8 d_cosim(simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/gigso_count8.vvp"])

.control
set num_threads=1
let tstop = 6n + nwin*42n
tran 10p $&tstop 0 10p
.endc
.end
