* gigso: sampling-offset flash TDC macro
.include gigso_tree.spice
.include gigso_arbiter.spice
.include gigso_core.spice
.include gigso_refmux.spice
.include gigso_sampler.spice
.include gigso_strobe.spice
.include gigso_ready.spice
.include gigso_wires.spice

.subckt gigso start stop sclk pd cal refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 code0 code1 code2 code3 code4 code5 code6 code7 ref valid vdda vssa

* buffer trees
xtree_s start pd spine_s idle_s vdda vssa gigso_tree
xtree_p stop pd spine_p idle_p vdda vssa gigso_tree
xwire_s spine_s vssa gigso_spine
xwire_p spine_p vssa gigso_spine

* arbiter core and reference select
xcore spine_s spine_p run calen trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 ya_r1 yb_r1 ya_r2 yb_r2 vdda vssa gigso_core

* samplers
xsamp0 ya0 yb0 clk vdda code0 ready0 vdda vssa gigso_sampler
xsamp1 ya1 yb1 clk vdda code1 ready1 vdda vssa gigso_sampler
xsamp2 ya2 yb2 clk vdda code2 ready2 vdda vssa gigso_sampler
xsamp3 ya3 yb3 clk vdda code3 ready3 vdda vssa gigso_sampler
xsamp4 ya4 yb4 clk vdda code4 ready4 vdda vssa gigso_sampler
xsamp5 ya5 yb5 clk vdda code5 ready5 vdda vssa gigso_sampler
xsamp6 ya6 yb6 clk vdda code6 ready6 vdda vssa gigso_sampler
xsamp7 ya7 yb7 clk vdda code7 ready7 vdda vssa gigso_sampler

* reference samplers, REF2 read rail-swapped so that both give "START won"
xsamp_r1 ya_r1 yb_r1 clkref calen q_r1 ready_r1 vdda vssa gigso_sampler
xsamp_r2 yb_r2 ya_r2 clkref calen q_r2 ready_r2 vdda vssa gigso_sampler
xmux q_r1 q_r2 refsel cal pd ref calen run vdda vssa gigso_refmux

* strobe and VALID
xready ready0 ready1 ready2 ready3 ready4 ready5 ready6 ready7 ready_r1 ready_r2 rdy vdda vssa gigso_ready
xstrobe spine_s spine_p idle_s idle_p sclk pd cal rdy clk clkref valid vdda vssa gigso_strobe

* rail wiring
xwire_ya0 ya0 vssa gigso_rail
xwire_ya1 ya1 vssa gigso_rail
xwire_ya2 ya2 vssa gigso_rail
xwire_ya3 ya3 vssa gigso_rail
xwire_ya4 ya4 vssa gigso_rail
xwire_ya5 ya5 vssa gigso_rail
xwire_ya6 ya6 vssa gigso_rail
xwire_ya7 ya7 vssa gigso_rail
xwire_yb0 yb0 vssa gigso_rail
xwire_yb1 yb1 vssa gigso_rail
xwire_yb2 yb2 vssa gigso_rail
xwire_yb3 yb3 vssa gigso_rail
xwire_yb4 yb4 vssa gigso_rail
xwire_yb5 yb5 vssa gigso_rail
xwire_yb6 yb6 vssa gigso_rail
xwire_yb7 yb7 vssa gigso_rail
xwire_ya_r1 ya_r1 vssa gigso_rail
xwire_yb_r1 yb_r1 vssa gigso_rail
xwire_ya_r2 ya_r2 vssa gigso_rail
xwire_yb_r2 yb_r2 vssa gigso_rail
.ends
