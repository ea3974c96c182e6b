GIGSO gigso_count8 co-simulation demo with known codes
* Four M = 1 windows of 30 samples, d = 60 - 4n ps (phase 0) or 62 - 4n ps (phase +2).
* Thresholds behind the codes: -31.2 -22.9 -13.1 -4.6 4.8 13.3 22.1 31.9 ps,
* REF1 at +0.7 ps (windows 0 and 1) and REF2 at -0.9 ps (windows 2 and 3).
* Expected counts, windows 0 to 3:
*   A0 -8 -8 -7 -8   A1 -6 -6 -5 -6   A2 -4 -3 -3 -3   A3 -2 -1 -1 -1
*   A4  1  1  2  1   A5  3  3  4  3   A6  5  6  6  6   A7  7  8  8  8

* data clock and reset
* VALID rises at n + 0.6 ns, and every data change sits at n + 0.1 ns.
vvalid valid 0 pulse(0 1.8 0.6n 20p 20p 0.48n 1n)
vrst_n rst_n 0 pwl(0 0 2.3n 0 2.32n 1.8)

* restart before each window, codes, REF, report after each window
vrestart restart 0 pwl(0n 0 4.1n 0 4.12n 1.8 5.1n 1.8 5.12n 0 48.1n 0
+ 48.12n 1.8 49.1n 1.8 49.12n 0 92.1n 0 92.12n 1.8 93.1n 1.8
+ 93.12n 0 136.1n 0 136.12n 1.8 137.1n 1.8 137.12n 0)
vref ref 0 pwl(0n 1.8 21.1n 1.8 21.12n 0 40.1n 0 40.12n 1.8 66.1n 1.8
+ 66.12n 0 84.1n 0 84.12n 1.8 110.1n 1.8 110.12n 0 128.1n 0
+ 128.12n 1.8 154.1n 1.8 154.12n 0 172.1n 0 172.12n 1.8)
vcode0 code0 0 pwl(0n 1.8 29.1n 1.8 29.12n 0 40.1n 0 40.12n 1.8 74.1n 1.8
+ 74.12n 0 84.1n 0 84.12n 1.8 117.1n 1.8 117.12n 0 128.1n 0
+ 128.12n 1.8 162.1n 1.8 162.12n 0 172.1n 0 172.12n 1.8)
vcode1 code1 0 pwl(0n 1.8 27.1n 1.8 27.12n 0 40.1n 0 40.12n 1.8 72.1n 1.8
+ 72.12n 0 84.1n 0 84.12n 1.8 115.1n 1.8 115.12n 0 128.1n 0
+ 128.12n 1.8 160.1n 1.8 160.12n 0 172.1n 0 172.12n 1.8)
vcode2 code2 0 pwl(0n 1.8 25.1n 1.8 25.12n 0 40.1n 0 40.12n 1.8 69.1n 1.8
+ 69.12n 0 84.1n 0 84.12n 1.8 113.1n 1.8 113.12n 0 128.1n 0
+ 128.12n 1.8 157.1n 1.8 157.12n 0 172.1n 0 172.12n 1.8)
vcode3 code3 0 pwl(0n 1.8 23.1n 1.8 23.12n 0 40.1n 0 40.12n 1.8 67.1n 1.8
+ 67.12n 0 84.1n 0 84.12n 1.8 111.1n 1.8 111.12n 0 128.1n 0
+ 128.12n 1.8 155.1n 1.8 155.12n 0 172.1n 0 172.12n 1.8)
vcode4 code4 0 pwl(0n 1.8 20.1n 1.8 20.12n 0 40.1n 0 40.12n 1.8 65.1n 1.8
+ 65.12n 0 84.1n 0 84.12n 1.8 108.1n 1.8 108.12n 0 128.1n 0
+ 128.12n 1.8 153.1n 1.8 153.12n 0 172.1n 0 172.12n 1.8)
vcode5 code5 0 pwl(0n 1.8 18.1n 1.8 18.12n 0 40.1n 0 40.12n 1.8 63.1n 1.8
+ 63.12n 0 84.1n 0 84.12n 1.8 106.1n 1.8 106.12n 0 128.1n 0
+ 128.12n 1.8 151.1n 1.8 151.12n 0 172.1n 0 172.12n 1.8)
vcode6 code6 0 pwl(0n 1.8 16.1n 1.8 16.12n 0 40.1n 0 40.12n 1.8 60.1n 1.8
+ 60.12n 0 84.1n 0 84.12n 1.8 104.1n 1.8 104.12n 0 128.1n 0
+ 128.12n 1.8 148.1n 1.8 148.12n 0 172.1n 0 172.12n 1.8)
vcode7 code7 0 pwl(0n 1.8 14.1n 1.8 14.12n 0 40.1n 0 40.12n 1.8 58.1n 1.8
+ 58.12n 0 84.1n 0 84.12n 1.8 102.1n 1.8 102.12n 0 128.1n 0
+ 128.12n 1.8 146.1n 1.8 146.12n 0 172.1n 0 172.12n 1.8)
vreport report 0 pwl(0n 0 37.1n 0 37.12n 1.8 38.1n 1.8 38.12n 0 81.1n 0
+ 81.12n 1.8 82.1n 1.8 82.12n 0 125.1n 0 125.12n 1.8 126.1n 1.8
+ 126.12n 0 169.1n 0 169.12n 1.8 170.1n 1.8 170.12n 0)

* counters
abridge [valid rst_n restart code0 code1 code2 code3 code4 code5 code6 code7 ref report]
+ [d_valid d_rst_n d_restart d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_ref d_report] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

acount [d_valid d_rst_n d_restart d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_ref d_report]
+ [d_seen0 d_seen1 d_seen2 d_seen3 d_seen4 d_seen5 d_seen6 d_seen7] count8
* ngspice lowercases this line, the quoted path too, so the project must sit on a
* lowercase path. A .vvp that cannot be opened only prints a warning.
.model count8 d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/gigso_count8.vvp"]

.control
set num_threads=1
tran 10p 174n

* the thresholds behind the codes, read by gigso_meas.py offsets as bisection values
echo "bisect0 = -31.2"
echo "bisect1 = -22.9"
echo "bisect2 = -13.1"
echo "bisect3 = -4.6"
echo "bisect4 = 4.8"
echo "bisect5 = 13.3"
echo "bisect6 = 22.1"
echo "bisect7 = 31.9"
.endc
.end
