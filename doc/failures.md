# Design failures

Each note gives what failed, why, and what was changed.

## Arbiter offset depended on the previous decision

The first arbiter placed each input device below the cross-coupled device, so the trim loaded a node that was precharged through the cross-coupled nfet. After a side won, that node sat at ground and recharged only in subthreshold, so its level at the next race depended on the last decision and on the time since. A one-arbiter run of the same skews in two orders moved the threshold by about 2 ps at tt, and the fine step of the bisection then disagreed with its own coarse step. The input device now sits above the cross-coupled device. The node between them idles at ground through the cross-coupled device whatever the last decision was, and the trim capacitors idle there with it.

## Trim loaded one side only

With the trim on the START side alone, the mid code added about 16 ps to every offset at tt, so the antisymmetric grading no longer gave offsets symmetric about zero. The STOP-side node now carries a fixed copy of the trim at code 4, so the two sides are balanced at the mid code and the trim moves an offset by about -2.45 ps a code (code 0 gives +9.7 ps, code 7 gives -7.5 ps on a balanced arbiter at tt).
