* gigso_wires: estimated wire loads outside the drawn core

* spine feed
* The drawn core carries the spine itself. What stays outside is the feed from
* each tree to the core's centre, with the strobe's tap on it.
.subckt gigso_spine centre vssa
c1 centre vssa 5f
.ends

* arbiter rails to the samplers
* About 20 um of metal 1 each.
.subckt gigso_rail rail vssa
c1 rail vssa 3f
.ends
