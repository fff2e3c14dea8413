int2_branch: one input branch of the second integrator stepped at a time

* ----------------------------------------------------------------------------
* int2_branch.spice  branch signs and delays of csd_int2
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_int2.spice

* ============================================================================
* Device under test
* ============================================================================
* fbp and fbn close the loop here, and rst comes from the deck's own source
xbias iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias
xint2 x1p x1n vinp vinn ap an ap an
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d reset vdd 0 csd_int2

* ============================================================================
* Stimulus
* ============================================================================
* experiment blocks, each released from reset before its cycle 0
* suffix par1 is array a, which samples A while par is high, and par0
* is array b
*   block        release cycle   cycles
*   x1                       6        3
*   input_x                 12        3
*   input_d                 18        3
*   z1_d                    24        3
*   z1_a                    30        3
*   z2_a_par1               36        4
*   z2_a_par0               43        5
*   z2_d_par1               51        3
*   z2_d_par0               57        2

* reset, with par low and the selects at mid-scale as the logic holds them
vreset reset_src 0 pwl(
+ 0 {vdd}  {6*tclk-20n} {vdd}  {6*tclk-18n} 0  {9*tclk-20n} 0
+ {9*tclk-18n} {vdd}  {12*tclk-20n} {vdd}  {12*tclk-18n} 0  {15*tclk-20n} 0
+ {15*tclk-18n} {vdd}  {18*tclk-20n} {vdd}  {18*tclk-18n} 0  {21*tclk-20n} 0
+ {21*tclk-18n} {vdd}  {24*tclk-20n} {vdd}  {24*tclk-18n} 0  {27*tclk-20n} 0
+ {27*tclk-18n} {vdd}  {30*tclk-20n} {vdd}  {30*tclk-18n} 0  {33*tclk-20n} 0
+ {33*tclk-18n} {vdd}  {36*tclk-20n} {vdd}  {36*tclk-18n} 0  {40*tclk-20n} 0
+ {40*tclk-18n} {vdd}  {43*tclk-20n} {vdd}  {43*tclk-18n} 0  {48*tclk-20n} 0
+ {48*tclk-18n} {vdd}  {51*tclk-20n} {vdd}  {51*tclk-18n} 0  {54*tclk-20n} 0
+ {54*tclk-18n} {vdd}  {57*tclk-20n} {vdd}  {57*tclk-18n} 0  {59*tclk-20n} 0
+ {59*tclk-18n} {vdd}
+ )
rreset reset_src reset 200

* parity toggles on clk after each release. It is held low in z1_a so
* that neither -z^-2 array moves charge.
vpar par_src 0 pwl(
+ 0 0  {6*tclk + 1.925u} 0  {6*tclk + 1.927u} {vdd}  {7*tclk + 1.925u} {vdd}
+ {7*tclk + 1.927u} 0  {8*tclk + 1.925u} 0  {8*tclk + 1.927u} {vdd}  {9*tclk-20n} {vdd}
+ {9*tclk-18n} 0  {12*tclk + 1.925u} 0  {12*tclk + 1.927u} {vdd}  {13*tclk + 1.925u} {vdd}
+ {13*tclk + 1.927u} 0  {14*tclk + 1.925u} 0  {14*tclk + 1.927u} {vdd}  {15*tclk-20n} {vdd}
+ {15*tclk-18n} 0  {18*tclk + 1.925u} 0  {18*tclk + 1.927u} {vdd}  {19*tclk + 1.925u} {vdd}
+ {19*tclk + 1.927u} 0  {20*tclk + 1.925u} 0  {20*tclk + 1.927u} {vdd}  {21*tclk-20n} {vdd}
+ {21*tclk-18n} 0  {24*tclk + 1.925u} 0  {24*tclk + 1.927u} {vdd}  {25*tclk + 1.925u} {vdd}
+ {25*tclk + 1.927u} 0  {26*tclk + 1.925u} 0  {26*tclk + 1.927u} {vdd}  {27*tclk-20n} {vdd}
+ {27*tclk-18n} 0  {36*tclk + 1.925u} 0  {36*tclk + 1.927u} {vdd}  {37*tclk + 1.925u} {vdd}
+ {37*tclk + 1.927u} 0  {38*tclk + 1.925u} 0  {38*tclk + 1.927u} {vdd}  {39*tclk + 1.925u} {vdd}
+ {39*tclk + 1.927u} 0  {43*tclk + 1.925u} 0  {43*tclk + 1.927u} {vdd}  {44*tclk + 1.925u} {vdd}
+ {44*tclk + 1.927u} 0  {45*tclk + 1.925u} 0  {45*tclk + 1.927u} {vdd}  {46*tclk + 1.925u} {vdd}
+ {46*tclk + 1.927u} 0  {47*tclk + 1.925u} 0  {47*tclk + 1.927u} {vdd}  {48*tclk-20n} {vdd}
+ {48*tclk-18n} 0  {51*tclk + 1.925u} 0  {51*tclk + 1.927u} {vdd}  {52*tclk + 1.925u} {vdd}
+ {52*tclk + 1.927u} 0  {53*tclk + 1.925u} 0  {53*tclk + 1.927u} {vdd}  {54*tclk-20n} {vdd}
+ {54*tclk-18n} 0  {57*tclk + 1.925u} 0  {57*tclk + 1.927u} {vdd}  {58*tclk + 1.925u} {vdd}
+ {58*tclk + 1.927u} 0
+ )
rpar par_src par 1k

* first integrator output
vx1p x1p_src 0 pwl(
+ 0 0.9  {7*tclk + 1u} 0.9  {7*tclk + 1.002u} 1.025  {9*tclk + 1u} 1.025
+ {9*tclk + 1.002u} 0.9
+ )
rx1p x1p_src x1p 1k
vx1n x1n_src 0 pwl(
+ 0 0.9  {7*tclk + 1u} 0.9  {7*tclk + 1.002u} 0.775  {9*tclk + 1u} 0.775
+ {9*tclk + 1.002u} 0.9
+ )
rx1n x1n_src x1n 1k

* input, changed only while the input array holds the references
vvinp vinp_src 0 pwl(
+ 0 0.9  {13*tclk + 2.9u} 0.9  {13*tclk + 2.902u} 1.025  {15*tclk + 1u} 1.025
+ {15*tclk + 1.002u} 0.9  {30*tclk + 2.9u} 0.9  {30*tclk + 2.902u} 1.025  {31*tclk + 2.9u} 1.025
+ {31*tclk + 2.902u} 0.9  {35*tclk + 2.9u} 0.9  {35*tclk + 2.902u} 1.025  {36*tclk + 2.9u} 1.025
+ {36*tclk + 2.902u} 0.9  {43*tclk + 2.9u} 0.9  {43*tclk + 2.902u} 1.025  {44*tclk + 2.9u} 1.025
+ {44*tclk + 2.902u} 0.9
+ )
rvinp vinp_src vinp 1k
vvinn vinn_src 0 pwl(
+ 0 0.9  {13*tclk + 2.9u} 0.9  {13*tclk + 2.902u} 0.775  {15*tclk + 1u} 0.775
+ {15*tclk + 1.002u} 0.9  {30*tclk + 2.9u} 0.9  {30*tclk + 2.902u} 0.775  {31*tclk + 2.9u} 0.775
+ {31*tclk + 2.902u} 0.9  {35*tclk + 2.9u} 0.9  {35*tclk + 2.902u} 0.775  {36*tclk + 2.9u} 0.775
+ {36*tclk + 2.902u} 0.9  {43*tclk + 2.9u} 0.9  {43*tclk + 2.902u} 0.775  {44*tclk + 2.9u} 0.775
+ {44*tclk + 2.902u} 0.9
+ )
rvinn vinn_src vinn 1k

* selects, four units high; unit 4 carries the D steps
* sel0_4 also moves in the phase gap, so that only one of its two arrays
* sees a step
vsel_high sel_high 0 dc {vdd}
vsel_low sel_low 0 dc 0
rsel0_0 sel_high sel0_0 1k
rsel0_1 sel_high sel0_1 1k
rsel0_2 sel_high sel0_2 1k
rsel0_3 sel_high sel0_3 1k
rsel0_5 sel_low sel0_5 1k
rsel0_6 sel_low sel0_6 1k
rsel0_7 sel_low sel0_7 1k
rsel1_0 sel_high sel1_0 1k
rsel1_1 sel_high sel1_1 1k
rsel1_2 sel_high sel1_2 1k
rsel1_3 sel_high sel1_3 1k
rsel1_5 sel_low sel1_5 1k
rsel1_6 sel_low sel1_6 1k
rsel1_7 sel_low sel1_7 1k
vsel0_4 sel0_4_src 0 pwl(
+ 0 0  {19*tclk + 1.925u} 0  {19*tclk + 1.927u} {vdd}  {19*tclk + 3.88u} {vdd}
+ {19*tclk + 3.882u} 0  {25*tclk + 3.88u} 0  {25*tclk + 3.882u} {vdd}  {26*tclk + 1.925u} {vdd}
+ {26*tclk + 1.927u} 0
+ )
rsel0_4 sel0_4_src sel0_4 1k
vsel1_4 sel1_4_src 0 pwl(
+ 0 0  {52*tclk + 1.925u} 0  {52*tclk + 1.927u} {vdd}  {53*tclk + 1.925u} {vdd}
+ {53*tclk + 1.927u} 0  {57*tclk + 1.925u} 0  {57*tclk + 1.927u} {vdd}  {58*tclk + 1.925u} {vdd}
+ {58*tclk + 1.927u} 0
+ )
rsel1_4 sel1_4_src sel1_4 1k

* ============================================================================
* Run and figures
* ============================================================================

* KLU solver
.options klu

.control
save ap an
let tstop = 59*tclk
tran 5n $&tstop
let adiff = v(ap) - v(an)
linearize adiff
let step = time[1] - time[0]

* A 10 ns before the end of each phase 1, on the linearized grid
let a_x1_m1 = adiff[floor((5*tclk + 1.89u)/step + 0.5)]
let a_x1_0 = adiff[floor((6*tclk + 1.89u)/step + 0.5)]
let a_x1_1 = adiff[floor((7*tclk + 1.89u)/step + 0.5)]
let a_x1_2 = adiff[floor((8*tclk + 1.89u)/step + 0.5)]
let a_input_x_m1 = adiff[floor((11*tclk + 1.89u)/step + 0.5)]
let a_input_x_0 = adiff[floor((12*tclk + 1.89u)/step + 0.5)]
let a_input_x_1 = adiff[floor((13*tclk + 1.89u)/step + 0.5)]
let a_input_x_2 = adiff[floor((14*tclk + 1.89u)/step + 0.5)]
let a_input_d_m1 = adiff[floor((17*tclk + 1.89u)/step + 0.5)]
let a_input_d_0 = adiff[floor((18*tclk + 1.89u)/step + 0.5)]
let a_input_d_1 = adiff[floor((19*tclk + 1.89u)/step + 0.5)]
let a_input_d_2 = adiff[floor((20*tclk + 1.89u)/step + 0.5)]
let a_z1_d_m1 = adiff[floor((23*tclk + 1.89u)/step + 0.5)]
let a_z1_d_0 = adiff[floor((24*tclk + 1.89u)/step + 0.5)]
let a_z1_d_1 = adiff[floor((25*tclk + 1.89u)/step + 0.5)]
let a_z1_d_2 = adiff[floor((26*tclk + 1.89u)/step + 0.5)]
let a_z1_a_m1 = adiff[floor((29*tclk + 1.89u)/step + 0.5)]
let a_z1_a_0 = adiff[floor((30*tclk + 1.89u)/step + 0.5)]
let a_z1_a_1 = adiff[floor((31*tclk + 1.89u)/step + 0.5)]
let a_z1_a_2 = adiff[floor((32*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par1_m1 = adiff[floor((35*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par1_0 = adiff[floor((36*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par1_1 = adiff[floor((37*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par1_2 = adiff[floor((38*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par1_3 = adiff[floor((39*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par0_m1 = adiff[floor((42*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par0_0 = adiff[floor((43*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par0_1 = adiff[floor((44*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par0_2 = adiff[floor((45*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par0_3 = adiff[floor((46*tclk + 1.89u)/step + 0.5)]
let a_z2_a_par0_4 = adiff[floor((47*tclk + 1.89u)/step + 0.5)]
let a_z2_d_par1_m1 = adiff[floor((50*tclk + 1.89u)/step + 0.5)]
let a_z2_d_par1_0 = adiff[floor((51*tclk + 1.89u)/step + 0.5)]
let a_z2_d_par1_1 = adiff[floor((52*tclk + 1.89u)/step + 0.5)]
let a_z2_d_par1_2 = adiff[floor((53*tclk + 1.89u)/step + 0.5)]
let a_z2_d_par0_m1 = adiff[floor((56*tclk + 1.89u)/step + 0.5)]
let a_z2_d_par0_0 = adiff[floor((57*tclk + 1.89u)/step + 0.5)]
let a_z2_d_par0_1 = adiff[floor((58*tclk + 1.89u)/step + 0.5)]

* other branches removed with unit z^-1 and -z^-2 terms
let dA_x1 = a_x1_2 - 2*a_x1_1 + a_x1_0
let dA_input_x = a_input_x_2 - 2*a_input_x_1 + a_input_x_0
let dA_input_d = a_input_d_2 - 2*a_input_d_1 + a_input_d_0
let dA_z1_d = a_z1_d_2 - 2*a_z1_d_1 + a_z1_d_0
let dA_z2_d_par1 = a_z2_d_par1_2 - 2*a_z2_d_par1_1 + a_z2_d_par1_0
let dA_z2_d_par0 = a_z2_d_par0_1 - 2*a_z2_d_par0_0 + a_z2_d_par0_m1

* z^-1 gain to A with both -z^-2 arrays idle
let g_z1 = (a_z1_a_2 - a_z1_a_1) / a_z1_a_1
let dA_z1_a = 0.25*g_z1

* each A experiment must start from a clear step
foreach tag a_z1_a_1 a_z2_a_par1_0 a_z2_a_par0_1
  if abs($tag) < 0.2
    echo "Error: A step of $tag below 0.2 V"
  end
end

* -z^-2 residue of each cycle after the measured z^-1 term. The delay
* is the first cycle whose residue exceeds half the A step.
let r_par1_1 = a_z2_a_par1_1 - a_z2_a_par1_0 - g_z1*a_z2_a_par1_0
let r_par1_2 = a_z2_a_par1_2 - a_z2_a_par1_1 - g_z1*a_z2_a_par1_1
let r_par1_3 = a_z2_a_par1_3 - a_z2_a_par1_2 - g_z1*a_z2_a_par1_2
let dA_z2_a_par1 = 0.25*r_par1_2/a_z2_a_par1_0
let z2_cycles_par1 = 0
if abs(r_par1_3) > 0.5*abs(a_z2_a_par1_0)
  let z2_cycles_par1 = 3
end
if abs(r_par1_2) > 0.5*abs(a_z2_a_par1_0)
  let z2_cycles_par1 = 2
end
if abs(r_par1_1) > 0.5*abs(a_z2_a_par1_0)
  let z2_cycles_par1 = 1
end

let r_par0_1 = a_z2_a_par0_2 - a_z2_a_par0_1 - g_z1*a_z2_a_par0_1
let r_par0_2 = a_z2_a_par0_3 - a_z2_a_par0_2 - g_z1*a_z2_a_par0_2
let r_par0_3 = a_z2_a_par0_4 - a_z2_a_par0_3 - g_z1*a_z2_a_par0_3
let dA_z2_a_par0 = 0.25*r_par0_2/a_z2_a_par0_1
let z2_cycles_par0 = 0
if abs(r_par0_3) > 0.5*abs(a_z2_a_par0_1)
  let z2_cycles_par0 = 3
end
if abs(r_par0_2) > 0.5*abs(a_z2_a_par0_1)
  let z2_cycles_par0 = 2
end
if abs(r_par0_1) > 0.5*abs(a_z2_a_par0_1)
  let z2_cycles_par0 = 1
end

echo "dA_x1 = $&dA_x1"
echo "dA_input_x = $&dA_input_x"
echo "dA_input_d = $&dA_input_d"
echo "dA_z1_a = $&dA_z1_a"
echo "dA_z1_d = $&dA_z1_d"
echo "dA_z2_a_par1 = $&dA_z2_a_par1"
echo "dA_z2_a_par0 = $&dA_z2_a_par0"
echo "dA_z2_d_par1 = $&dA_z2_d_par1"
echo "dA_z2_d_par0 = $&dA_z2_d_par0"
echo "z2_cycles_par1 = $&z2_cycles_par1"
echo "z2_cycles_par0 = $&z2_cycles_par0"
.endc

.end
