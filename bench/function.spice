GIGSO function: 17 skews from -64 to +64 ps and a PD release with START and STOP high
.include ../spice/gigso.spice
.include common/dut.spice

.param tev=8n per=3n nev=17 dfirst=-64p dstep=8p
.csparam tev=8n per=3n nev=17 dfirst=-64p dstep=8p
.include common/events.spice
.end
