* GIGSO under test: pin drivers, trim levels and output loads

* supply
vdda vdda 0 {vdd}

* largest transient step
* With the configuration's truncation tolerance of 1 the error control takes fine
* steps through every edge. A run at half this step (make step-check) must move
* no offset by more than 0.2 ps.
.csparam tstep=40p
.csparam vdd_value={vdd}

* pin drivers
* Each driven pin sees 1 kOhm and 20 fF from its source node (name_src).
rstart start_src start 1k
cstart start 0 20f
rstop stop_src stop 1k
cstop stop 0 20f
rsclk sclk_src sclk 1k
csclk sclk 0 20f
rpd pd_src pd 1k
cpd pd 0 20f
rcal cal_src cal 1k
ccal cal 0 20f
rrefsel refsel_src refsel 1k
crefsel refsel 0 20f

* trim codes
* Bit b of arbiter k is taken from the parameter code<k>.
vtrim0 trim0 0 {vdd*(floor(code0/1)-2*floor(code0/2))}
vtrim1 trim1 0 {vdd*(floor(code0/2)-2*floor(code0/4))}
vtrim2 trim2 0 {vdd*(floor(code0/4)-2*floor(code0/8))}
vtrim3 trim3 0 {vdd*(floor(code1/1)-2*floor(code1/2))}
vtrim4 trim4 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vtrim5 trim5 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
vtrim6 trim6 0 {vdd*(floor(code2/1)-2*floor(code2/2))}
vtrim7 trim7 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vtrim8 trim8 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
vtrim9 trim9 0 {vdd*(floor(code3/1)-2*floor(code3/2))}
vtrim10 trim10 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
vtrim11 trim11 0 {vdd*(floor(code3/4)-2*floor(code3/8))}
vtrim12 trim12 0 {vdd*(floor(code4/1)-2*floor(code4/2))}
vtrim13 trim13 0 {vdd*(floor(code4/2)-2*floor(code4/4))}
vtrim14 trim14 0 {vdd*(floor(code4/4)-2*floor(code4/8))}
vtrim15 trim15 0 {vdd*(floor(code5/1)-2*floor(code5/2))}
vtrim16 trim16 0 {vdd*(floor(code5/2)-2*floor(code5/4))}
vtrim17 trim17 0 {vdd*(floor(code5/4)-2*floor(code5/8))}
vtrim18 trim18 0 {vdd*(floor(code6/1)-2*floor(code6/2))}
vtrim19 trim19 0 {vdd*(floor(code6/2)-2*floor(code6/4))}
vtrim20 trim20 0 {vdd*(floor(code6/4)-2*floor(code6/8))}
vtrim21 trim21 0 {vdd*(floor(code7/1)-2*floor(code7/2))}
vtrim22 trim22 0 {vdd*(floor(code7/2)-2*floor(code7/4))}
vtrim23 trim23 0 {vdd*(floor(code7/4)-2*floor(code7/8))}

* output loads
clcode0 code0 0 10f
clcode1 code1 0 10f
clcode2 code2 0 10f
clcode3 code3 0 10f
clcode4 code4 0 10f
clcode5 code5 0 10f
clcode6 code6 0 10f
clcode7 code7 0 10f
clref ref 0 10f
clvalid valid 0 10f

xdut start stop sclk pd cal refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 code0 code1 code2 code3 code4 code5 code6 code7 ref valid vdda 0 gigso
