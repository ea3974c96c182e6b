* gigso_arbiter: graded NAND mutex with START-side trim
.subckt gigso_arbiter a b ya yb en t0 t1 t2 vdda vssa wa=2 wb=2 wt=0.84 wx=2 wf=4 wpa=1 wpb=1 wq=1 wy=1

* side A pull-up
xpa1 qa a vdda vdda sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15 as={wpa*0.29} ad={wpa*0.29} ps={2*(wpa+0.29)} pd={2*(wpa+0.29)}
xpa2 qa qb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={wq} l=0.15 as={wq*0.29} ad={wq*0.29} ps={2*(wq+0.29)} pd={2*(wq+0.29)}

* side A pull-down
* The input device sits above the cross-coupled one, so the node na between
* them idles at ground whatever the last decision was.
xna1 qa a na vssa sky130_fd_pr__nfet_01v8 w={wa} l=0.15 as={wa*0.29} ad={wa*0.29} ps={2*(wa+0.29)} pd={2*(wa+0.29)}
xna2 na qb fa vssa sky130_fd_pr__nfet_01v8 w={wx} l=0.15 as={wx*0.29} ad={wx*0.29} ps={2*(wx+0.29)} pd={2*(wx+0.29)}
xna3 fa en vssa vssa sky130_fd_pr__nfet_01v8 w={wf} l=0.15 as={wf*0.29} ad={wf*0.29} ps={2*(wf+0.29)} pd={2*(wf+0.29)}

* side B pull-up
xpb1 qb b vdda vdda sky130_fd_pr__pfet_01v8_hvt w={wpb} l=0.15 as={wpb*0.29} ad={wpb*0.29} ps={2*(wpb+0.29)} pd={2*(wpb+0.29)}
xpb2 qb qa vdda vdda sky130_fd_pr__pfet_01v8_hvt w={wq} l=0.15 as={wq*0.29} ad={wq*0.29} ps={2*(wq+0.29)} pd={2*(wq+0.29)}

* side B pull-down
xnb1 qb b nb vssa sky130_fd_pr__nfet_01v8 w={wb} l=0.15 as={wb*0.29} ad={wb*0.29} ps={2*(wb+0.29)} pd={2*(wb+0.29)}
xnb2 nb qa fb vssa sky130_fd_pr__nfet_01v8 w={wx} l=0.15 as={wx*0.29} ad={wx*0.29} ps={2*(wx+0.29)} pd={2*(wx+0.29)}
xnb3 fb en vssa vssa sky130_fd_pr__nfet_01v8 w={wf} l=0.15 as={wf*0.29} ad={wf*0.29} ps={2*(wf+0.29)} pd={2*(wf+0.29)}

* trim switches, binary weighted
xnt0 na t0 c0 vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.15 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xnt1 na t1 c1 vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.15 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xnt2 na t2 c2 vssa sky130_fd_pr__nfet_01v8 w={4*wt} l=0.15 as={4*wt*0.29} ad={4*wt*0.29} ps={2*(4*wt+0.29)} pd={2*(4*wt+0.29)}

* trim loads
xnc0 vssa c0 vssa vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.5 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xnc1 vssa c1 vssa vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.5 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xnc2 vssa c2 vssa vssa sky130_fd_pr__nfet_01v8 w={4*wt} l=0.5 as={4*wt*0.29} ad={4*wt*0.29} ps={2*(4*wt+0.29)} pd={2*(4*wt+0.29)}

* side B mid-code load
* A fixed copy of the trim at code 4 balances the two sides at nominal trim.
xnd0 nb vssa d0 vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.15 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xnd1 nb vssa d1 vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.15 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xnd2 nb vdda d2 vssa sky130_fd_pr__nfet_01v8 w={4*wt} l=0.15 as={4*wt*0.29} ad={4*wt*0.29} ps={2*(4*wt+0.29)} pd={2*(4*wt+0.29)}
xne0 vssa d0 vssa vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.5 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xne1 vssa d1 vssa vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.5 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xne2 vssa d2 vssa vssa sky130_fd_pr__nfet_01v8 w={4*wt} l=0.5 as={4*wt*0.29} ad={4*wt*0.29} ps={2*(4*wt+0.29)} pd={2*(4*wt+0.29)}

* output buffers
* They keep the samplers' kickback off the mutex nodes. ya rises when A wins.
xya ya qa vssa vssa sky130_fd_pr__nfet_01v8 w={wy} l=0.15 as={wy*0.29} ad={wy*0.29} ps={2*(wy+0.29)} pd={2*(wy+0.29)}
xyap ya qa vdda vdda sky130_fd_pr__pfet_01v8_hvt w={2*wy} l=0.15 as={2*wy*0.29} ad={2*wy*0.29} ps={2*(2*wy+0.29)} pd={2*(2*wy+0.29)}
xyb yb qb vssa vssa sky130_fd_pr__nfet_01v8 w={wy} l=0.15 as={wy*0.29} ad={wy*0.29} ps={2*(wy+0.29)} pd={2*(wy+0.29)}
xybp yb qb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={2*wy} l=0.15 as={2*wy*0.29} ad={2*wy*0.29} ps={2*(2*wy+0.29)} pd={2*(2*wy+0.29)}
.ends
