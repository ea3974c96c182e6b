GIGSO gigso_sampler input-referred offset at one common-mode level
* Block bench. Run from the repository root: ngspice -b bench/blocks/sampler_offset_tb.spice,
* or through signoff with mismatch samples for the random part.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_sampler.spice

* Both inputs sit at cm, about the level of an undecided arbiter's outputs, and
* differ by dv. A bisection of dv finds where q turns from 0 to 1, read 0.4 ns
* after a 450 ps strobe began.
.param dv=0 cm=1.4
vdda vdda 0 {vsup}
vclk clk 0 pwl(0 0 1n 0 1.05n {vsup} 1.5n {vsup} 1.55n 0)
vinp inp 0 {cm + dv/2}
vinn inn 0 {cm - dv/2}
xs inp inn clk vdda q rdy vdda 0 gigso_sampler
cq q 0 10f

.control
set num_threads=1
let low = -0.4
let high = 0.4
let n = 0
while n < 12
  let middle = (low + high)/2
  alterparam dv = $&middle
  reset
  tran 2p 1.5n 0 2p
  let qlevel = v(q)[length(v(q)) - 1]
  let rail = v(vdda)[0]
  if qlevel > rail/2
    let high = middle
  else
    let low = middle
  end
  let n = n + 1
end
let offset_mv = (low + high)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
