* gigso: sampling-offset flash TDC macro
.include gigso_tree.spice
.include gigso_arbiter.spice
.include gigso_core.spice
.include gigso_refmux.spice
.include gigso_sampler.spice
.include gigso_strobe.spice
.include gigso_wires.spice

.subckt gigso start stop sclk pd cal refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 code0 code1 code2 code3 code4 code5 code6 code7 ref valid vdda vssa

* buffer trees
xtree_s start pd spine_s idle_s vdda vssa gigso_tree
xtree_p stop pd spine_p idle_p vdda vssa gigso_tree
xwire_s spine_s s0 s1 s2 s3 s4 s5 s6 s7 sr ss vssa gigso_spine
xwire_p spine_p p0 p1 p2 p3 p4 p5 p6 p7 pr sp vssa gigso_spine

* arbiter core
xcore s0 s1 s2 s3 s4 s5 s6 s7 sr p0 p1 p2 p3 p4 p5 p6 p7 pr cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qa_r1 qb_r1 qa_r2 qb_r2 vdda vssa gigso_core
xmux qa_r1 qb_r1 qa_r2 qb_r2 refsel ra rb vdda vssa gigso_refmux

* samplers
xsamp0 qb0 qa0 clk code0 ready0 vdda vssa gigso_sampler
xsamp1 qb1 qa1 clk code1 ready1 vdda vssa gigso_sampler
xsamp2 qb2 qa2 clk code2 ready2 vdda vssa gigso_sampler
xsamp3 qb3 qa3 clk code3 ready3 vdda vssa gigso_sampler
xsamp4 qb4 qa4 clk code4 ready4 vdda vssa gigso_sampler
xsamp5 qb5 qa5 clk code5 ready5 vdda vssa gigso_sampler
xsamp6 qb6 qa6 clk code6 ready6 vdda vssa gigso_sampler
xsamp7 qb7 qa7 clk code7 ready7 vdda vssa gigso_sampler
xsamp_ref rb ra clk ref ready_ref vdda vssa gigso_sampler

* strobe and VALID replica
xreplica vdda vssa clk replica_q rdy vdda vssa gigso_sampler
xstrobe ss sp idle_s idle_p sclk pd cal rdy clk valid vdda vssa gigso_strobe

* rail wiring
xwire_qa0 qa0 vssa gigso_rail
xwire_qa1 qa1 vssa gigso_rail
xwire_qa2 qa2 vssa gigso_rail
xwire_qa3 qa3 vssa gigso_rail
xwire_qa4 qa4 vssa gigso_rail
xwire_qa5 qa5 vssa gigso_rail
xwire_qa6 qa6 vssa gigso_rail
xwire_qa7 qa7 vssa gigso_rail
xwire_qb0 qb0 vssa gigso_rail
xwire_qb1 qb1 vssa gigso_rail
xwire_qb2 qb2 vssa gigso_rail
xwire_qb3 qb3 vssa gigso_rail
xwire_qb4 qb4 vssa gigso_rail
xwire_qb5 qb5 vssa gigso_rail
xwire_qb6 qb6 vssa gigso_rail
xwire_qb7 qb7 vssa gigso_rail
xwire_qa_r1 qa_r1 vssa gigso_rail
xwire_qb_r1 qb_r1 vssa gigso_rail
xwire_qa_r2 qa_r2 vssa gigso_rail
xwire_qb_r2 qb_r2 vssa gigso_rail
.ends
