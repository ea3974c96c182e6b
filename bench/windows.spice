GIGSO calibration windows: cycle counts of all eight arbiters against REF1 and REF2
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

* calibration windows
* Window w's first counted race comes at tw + w*wlen with d = dstart + w*4p/nwin,
* and ncyc races follow, one a cycle of oscA (1 ns) against oscB (996 ps), so d
* falls by 4 ps a cycle from above the top arbiter to below the bottom one. One
* more race a cycle ahead carries the counters' restart. Even windows count
* against REF1 and odd ones against REF2, so four windows take start phases 0,
* 1, 2 and 3 ps and two windows (before trim) take 0 and 2 ps. SCLK (M = 1)
* rises tsclk after oscA, and both oscillators stay high for thigh.
.param tw=5n tsclk=360p
.param wlen=28n ncyc=26 dstart=50p
.param thigh=450p
.param nwin=4
.csparam nwin=4
.csparam tw=5n
.csparam wlen=28n

.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
.func train(x, t0, period, n) = ((x >= t0) && (x < t0 + n*period))*pulse(x - t0 - floor((x - t0)/period)*period, 0, thigh)
.func each(x, off, len) = pulse(x, tw + off, len) + (nwin > 1)*pulse(x, tw + wlen + off, len) + (nwin > 2)*pulse(x, tw + 2*wlen + off, len) + (nwin > 3)*pulse(x, tw + 3*wlen + off, len)
.func start(w) = tw + w*wlen
.func race(x, t0, d, period) = train(x, t0 - period + d, period, ncyc + 1)
.func osca(x) = race(x, start(0), 0, 1n) + race(x, start(1), 0, 1n) + race(x, start(2), 0, 1n) + race(x, start(3), 0, 1n)
.func oscb(x) = race(x, start(0), dstart, 996p) + race(x, start(1), dstart + 4p/nwin, 996p) + race(x, start(2), dstart + 8p/nwin, 996p) + race(x, start(3), dstart + 12p/nwin, 996p)
.func sclkwin(x, t0) = train(x, t0 - 1n + tsclk, 1n, ncyc + 1)
.func sclk(x) = sclkwin(x, start(0)) + sclkwin(x, start(1)) + sclkwin(x, start(2)) + sclkwin(x, start(3))

bstart start_src 0 v = {vdd} * osca(time) * (time < start(nwin) - 1.5n)
bstop stop_src 0 v = {vdd} * oscb(time) * (time < start(nwin) - 1.5n)
bsclk sclk_src 0 v = {vdd} * sclk(time) * (time < start(nwin) - 1.5n)
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vcal cal_src 0 {vdd}
brefsel refsel_src 0 v = {vdd} * (pulse(time, start(1) - 0.8n, wlen) + pulse(time, start(3) - 0.8n, wlen))

* counting logic
* Eight gigso_count copies, one per arbiter, capture CODE and REF on VALID.
* The restart pulse before each window is served by the next VALID, that of
* the restart race, and the report prints the running counts after the last
* VALID of the window, which comes up to 1.3 ns after SCLK at ss_cold. On
* idle arbiters a sampler with mismatch could take longer than the SCLK pulse
* to decide, so the restart rides on a race of both oscillators.
vrstn rstn 0 pwl 0 0 3n 0 3.05n {vdd}
brestart restart 0 v = {vdd} * each(time, -0.6n, 0.2n)
breport report 0 v = {vdd} * each(time, ncyc*1n + 0.9n, 0.2n)
aadc [valid rstn restart code0 code1 code2 code3 code4 code5 code6 code7 ref report] [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport] adc
.model adc adc_bridge(in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=1p fall_delay=1p)
acount [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport] [seen0 seen1 seen2 seen3 seen4 seen5 seen6 seen7] count8
.model count8 d_cosim(simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/gigso_count8.vvp"])

.control
set num_threads=1

* read figures
* The sampler clocks, spines, sampler inputs and latch nodes go to windows.raw,
* from which the bench takes the undecided zones and the read margins.
save v(xdut.clk) v(xdut.clkref) v(xdut.spine_s) v(xdut.spine_p)
save v(xdut.ya0) v(xdut.yb0) v(xdut.ya1) v(xdut.yb1) v(xdut.ya2) v(xdut.yb2) v(xdut.ya3) v(xdut.yb3) v(xdut.ya4) v(xdut.yb4) v(xdut.ya5) v(xdut.yb5) v(xdut.ya6) v(xdut.yb6) v(xdut.ya7) v(xdut.yb7) v(xdut.ya_r1) v(xdut.yb_r1) v(xdut.ya_r2) v(xdut.yb_r2)
save v(xdut.xsamp0.setb) v(xdut.xsamp0.resetb) v(xdut.xsamp1.setb) v(xdut.xsamp1.resetb) v(xdut.xsamp2.setb) v(xdut.xsamp2.resetb) v(xdut.xsamp3.setb) v(xdut.xsamp3.resetb) v(xdut.xsamp4.setb) v(xdut.xsamp4.resetb) v(xdut.xsamp5.setb) v(xdut.xsamp5.resetb) v(xdut.xsamp6.setb) v(xdut.xsamp6.resetb) v(xdut.xsamp7.setb) v(xdut.xsamp7.resetb) v(xdut.xsamp_r1.setb) v(xdut.xsamp_r1.resetb) v(xdut.xsamp_r2.setb) v(xdut.xsamp_r2.resetb)

let tstop = tw + nwin*wlen
tran $&tstep $&tstop 0 $&tstep
set filetype=binary
write windows.raw
.endc
.end
