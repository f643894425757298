settling : DAC path and first integrator settling on p2 at the mid-scale codes
* ----------------------------------------------------------------------------
* settling.sp : DAC path and OTA settling in the first integrator
* ----------------------------------------------------------------------------

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param tclk   = 31.25n
.param tedge  = 100p

* DAC level of codes 7 and 8 (taps 14 and 16) and the extra step on Cs1
.param level  = {2 / 31 * (vrefp - vrefn)}
.param delta  = 0.2

* ============================================================================
* Supplies, references and bias
* ============================================================================
vdda    vdda    0       {vdd}
vddd    vddd    0       {vddd}
vrefps  vrefps  0       {vrefp}
rrefp   vrefps  vrefp   1
vrefns  vrefns  0       {vrefn}
rrefn   vrefns  vrefn   1
vcmsrc  vcmsrc  0       {vcm}
rcm     vcmsrc  vcm     1

xbias   vbp vcp vcn vbn vcmi vdda 0 bias

* ============================================================================
* Clock generator, 50 ohm and 100 ps edges, first rising edge at tclk / 2
* ============================================================================
vclk    clks    0   pulse(0 {vddd} {tclk / 2 - tedge / 2} {tedge} {tedge} {tclk / 2 - tedge} {tclk})
rclk    clks    clk     50
xclk    clk p1 p1b p1d p1db p2 p2b p2d p2db latch vddd 0 clockgen

vlow    lows    0       0
vhigh   highs   0       {vddd}
rrst    lows    rst     50
rrstb   highs   rstb    50

* ============================================================================
* Ladder, trim at mid code
* ============================================================================
rtrim0  lows    trim0   50
rtrim1  lows    trim1   50
rtrim2  lows    trim2   50
rtrim3  lows    trim3   50
rtrim4  lows    trim4   50
rtrim5  lows    trim5   50
rtrim6  lows    trim6   50
rtrim7  lows    trim7   50
rtrim8  highs   trim8   50
rtrim9  lows    trim9   50
rtrim10 lows    trim10  50
rtrim11 lows    trim11  50
rtrim12 lows    trim12  50
rtrim13 lows    trim13  50
rtrim14 lows    trim14  50
rtrim15 lows    trim15  50

xladder vrefp vrefn
+       tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+       tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+       trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+       trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+       0 ladder

* ============================================================================
* Thermometer code, 7 on even clocks and 8 on odd clocks
* ============================================================================
* t7 moves 4 ns after the rising clock edge, 1 ns after the latch edge,
* which is when the quantizer's outputs move.
vt7     t7s     0   pulse(0 {vddd} {1.5 * tclk + 4n} {tedge} {tedge} {tclk - tedge} {2 * tclk})
vtb7    tb7s    0   pulse({vddd} 0 {1.5 * tclk + 4n} {tedge} {tedge} {tclk - tedge} {2 * tclk})
rt7     t7s     t7      50
rtb7    tb7s    tb7     50

rt0     highs   t0      50
rt1     highs   t1      50
rt2     highs   t2      50
rt3     highs   t3      50
rt4     highs   t4      50
rt5     highs   t5      50
rt6     highs   t6      50
rt8     lows    t8      50
rt9     lows    t9      50
rt10    lows    t10     50
rt11    lows    t11     50
rt12    lows    t12     50
rt13    lows    t13     50
rt14    lows    t14     50
rtb0    lows    tb0     50
rtb1    lows    tb1     50
rtb2    lows    tb2     50
rtb3    lows    tb3     50
rtb4    lows    tb4     50
rtb5    lows    tb5     50
rtb6    lows    tb6     50
rtb8    highs   tb8     50
rtb9    highs   tb9     50
rtb10   highs   tb10    50
rtb11   highs   tb11    50
rtb12   highs   tb12    50
rtb13   highs   tb13    50
rtb14   highs   tb14    50

xdac    tap0 tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+       tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
+       vdacp vdacn vddd 0 dac

* ============================================================================
* Input, 50 ohm a side
* ============================================================================
* U - V on Cs1 alternates between +delta and -delta, so X1 and X2 stay
* bounded. Clock 0 takes half a step to centre X1. The input moves 2 ns
* into p2, while the bottom plates are on the DAC lines.
vinpu   inpu    0   pulse({vcm - (level + delta) / 2} {vcm + (level + delta) / 2} {tclk + 2n} 1n 1n {tclk - 1n} {2 * tclk})
vinnu   innu    0   pulse({vcm + (level + delta) / 2} {vcm - (level + delta) / 2} {tclk + 2n} 1n 1n {tclk - 1n} {2 * tclk})
vinpf   inps    inpu    pwl(0 {delta / 4} {tclk + 2n} {delta / 4} {tclk + 3n} 0)
vinnf   inns    innu    pwl(0 {-delta / 4} {tclk + 2n} {-delta / 4} {tclk + 3n} 0)
rinp    inps    inp     50
rinn    inns    inn     50

* ============================================================================
* Integrators and wire loads of the core
* ============================================================================
xint1   inp inn x1p x1n vdacp vdacn vcm vcmi vbp vcp vcn vbn
+       p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdda 0 integrator1
xint2   x1p x1n x2p x2n vdacp vdacn vcm vcmi vbp vcp vcn vbn
+       p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdda 0 integrator2

xwdacp  vdacp   0   cparasitic c=40f
xwdacn  vdacn   0   cparasitic c=40f
xwx1p   x1p     0   cparasitic c=15f
xwx1n   x1n     0   cparasitic c=15f
xwx2p   x2p     0   cparasitic c=40f
xwx2n   x2n     0   cparasitic c=40f
xwp1    p1      0   cparasitic c=60f
xwp1b   p1b     0   cparasitic c=60f
xwp2    p2      0   cparasitic c=60f
xwp2b   p2b     0   cparasitic c=60f
xwlat   latch   0   cparasitic c=40f
xwcmi   vcmi    0   cparasitic c=20f

* CLK low at t = 0 holds p1 low and p2 high. The clock generator's outputs
* start in that state, so that the operating point need not find it through
* the non-overlap latch: at ss_cold it failed there in mismatch samples and
* with a ladder fault, every node going to NaN.
.ic v(p1)=0 v(p1b)={vddd} v(p1d)=0 v(p1db)={vddd}
+   v(p2)={vddd} v(p2b)=0 v(p2d)={vddd} v(p2db)=0

* The cmfb lines and the sampling plates have no DC path at t = 0 (top plates
* floating or on a virtual ground), so they start from the values of the
* running loop.
.ic v(xint1.cmfb)=0.34 v(xint2.cmfb)=0.34
+   v(xint1.sump)=0.3 v(xint1.sumn)=0.3 v(xint2.sump)=0.3 v(xint2.sumn)=0.3
+   v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
+   v(xint1.topp)=0.3 v(xint1.topn)=0.3 v(xint2.topp)=0.3 v(xint2.topn)=0.3
+   v(xint1.x2.topp)=0.6 v(xint1.x2.topn)=0.6 v(xint1.x2.botp)=0.34 v(xint1.x2.botn)=0.34
+   v(xint2.x2.topp)=0.6 v(xint2.x2.topn)=0.6 v(xint2.x2.botp)=0.34 v(xint2.x2.botn)=0.34

.control
  * settling_post.py fits final + A exp(-t / tau) by least squares to the
  * tail of each p2d phase of clocks 3 to 8, from 5 % down to 0.2 % of the
  * largest error, on Cs1's bottom plates (DAC path) and on X1 (OTA)
  save p2d vddd x1p x1n xint1.botp xint1.botn
  tran 50p 328.125n 0 100p
  set wr_singlescale
  set wr_vecnames
  wrdata settling.txt vddd p2d v(xint1.botp) v(xint1.botn) x1p x1n
  rusage all
.endc

.end
