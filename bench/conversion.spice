GIGSO conversion: 61 skews from -60 to +60 ps
.include ../spice/gigso.spice
.include common/dut.spice

.param tev=8n per=3n nev=61 dfirst=-60p dstep=2p
.csparam tev=8n per=3n nev=61 dfirst=-60p dstep=2p
.include common/events.spice
.end
