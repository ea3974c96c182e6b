GIGSO calibration sweep: one full sweep of all eight arbiters against one reference
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

* sweep
* oscA (1 ns) and oscB (996 ps) run for M*ncyc cycles from tw, with oscB dstart
* behind oscA, and SCLK rises tsclk after every M-th oscA edge (divide = M), so
* the window holds ncyc samples. With swapped = 0 START takes oscA and STOP oscB,
* so d falls by 4 ps a cycle from dstart. With swapped = 1 the pins take the
* other oscillator while SCLK still follows oscA, as on a tester with its START
* and STOP cables exchanged, so d rises by 4 ps a cycle from -dstart. A sweep
* opens at the first sample in which the arbiter and REF both read 1, so ncyc
* must cover that wait and the Q samples.
.param refsel=0 swapped=0
.param ncyc=257 divide=1 dstart=62p
.csparam ncyc=257 divide=1
.param tw=6n tsclk=360p thigh=450p
.csparam tw=6n

.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
.func train(x, t0, period, n) = ((x >= t0) && (x < t0 + n*period))*pulse(x - t0 - floor((x - t0)/period)*period, 0, thigh)
.func race(x, d, period) = train(x, tw - 2.2n - tsclk + d, 1n, 1) + train(x, tw + d, period, divide*ncyc)
.func osca(x) = race(x, 0, 1n)
.func oscb(x) = race(x, dstart, 996p)
.func sclk(x) = train(x, tw - 2.2n, 1n, 1) + train(x, tw + tsclk, divide*1n, ncyc)

bstart start_src 0 v = {vdd} * ((1 - swapped)*osca(time) + swapped*oscb(time))
bstop stop_src 0 v = {vdd} * ((1 - swapped)*oscb(time) + swapped*osca(time))
bsclk sclk_src 0 v = {vdd} * sclk(time)
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vcal cal_src 0 {vdd}
vrefsel refsel_src 0 {vdd*refsel}

* counting logic
* As in the calibration windows, a synchronous restart takes one SCLK pulse on
* a race of both oscillators before the sweep, and the report after it prints
* the counters' last full sweep. SCLK is read at the pin, after its driver, so
* that the counters see the same cycles as the samplers.
vrstn rstn 0 pwl 0 0 3n 0 3.05n {vdd}
brestart restart 0 v = {vdd} * pulse(time, tw - 2.6n, 2n)
breport report 0 v = {vdd} * pulse(time, tw + divide*ncyc*1n + 1n, 1n)
aadc [valid rstn restart code0 code1 code2 code3 code4 code5 code6 code7 ref report sclk] [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport dsclk] adc
.model adc adc_bridge(in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=1p fall_delay=1p)
acount [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport dsclk] [seen0 seen1 seen2 seen3 seen4 seen5 seen6 seen7] sweep8
.model sweep8 d_cosim(simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/gigso_sweep8.vvp"])

.control
set num_threads=1
let tstop = tw + divide*ncyc*1n + 2.5n
tran $&tstep $&tstop 0 $&tstep
.endc
.end
