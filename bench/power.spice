GIGSO supply power at 1 MS/s
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

* three conversions, every output toggling
* Skews of +80, -80 and +80 ps give codes 255, 0 and 255. The conversions are
* packed 10 ns apart and the idle current between them is taken separately,
* since 3 us at a 10 ps step would cost minutes for nothing.
.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
bstart start_src 0 v = {vdd} * (pulse(time, 10n, 2.2n) + pulse(time, 20n, 2.2n) + pulse(time, 30n, 2.2n))
bstop stop_src 0 v = {vdd} * (pulse(time, 10.08n, 2.2n) + pulse(time, 19.92n, 2.2n) + pulse(time, 30.08n, 2.2n))
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vsclk sclk_src 0 0
vcal cal_src 0 0
vrefsel refsel_src 0 0

.control
set num_threads=1
tran $&tstep 48n 0 $&tstep
meas tran supply avg v(vdda) from=9n to=40n
meas tran charge integ i(vdda) from=9n to=39n
meas tran idle avg i(vdda) from=44n to=48n
let energy_pj = -charge/3*supply/1p
let idle_na = -idle/1n
let supply_uw = (-charge/3*1e6 - idle*(1 - 1e6*10n))*supply/1u
echo "energy_pj = $&energy_pj"
echo "idle_na = $&idle_na"
echo "supply_uw = $&supply_uw"
.endc
.end
