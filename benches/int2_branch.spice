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
+ 0.0000u 1.8  23.4175u 1.8  23.4195u 0  35.1363u 0
+ 35.1382u 1.8  46.8550u 1.8  46.8570u 0  58.5737u 0
+ 58.5757u 1.8  70.2925u 1.8  70.2945u 0  82.0113u 0
+ 82.0132u 1.8  93.7300u 1.8  93.7320u 0  105.4487u 0
+ 105.4507u 1.8  117.1675u 1.8  117.1695u 0  128.8863u 0
+ 128.8883u 1.8  140.6050u 1.8  140.6070u 0  156.2300u 0
+ 156.2320u 1.8  167.9488u 1.8  167.9508u 0  187.4800u 0
+ 187.4820u 1.8  199.1988u 1.8  199.2008u 0  210.9175u 0
+ 210.9195u 1.8  222.6363u 1.8  222.6383u 0  230.4488u 0
+ 230.4508u 1.8
+ )
rreset reset_src reset 200

* parity toggles on clk after each release. It is held low in z1_a so
* that neither -z^-2 array moves charge.
vpar par_src 0 pwl(
+ 0.0000u 0  25.3625u 0  25.3645u 1.8  29.2688u 1.8
+ 29.2707u 0  33.1750u 0  33.1770u 1.8  35.1363u 1.8
+ 35.1382u 0  48.8000u 0  48.8020u 1.8  52.7063u 1.8
+ 52.7082u 0  56.6125u 0  56.6145u 1.8  58.5737u 1.8
+ 58.5757u 0  72.2375u 0  72.2395u 1.8  76.1438u 1.8
+ 76.1458u 0  80.0500u 0  80.0520u 1.8  82.0113u 1.8
+ 82.0132u 0  95.6750u 0  95.6770u 1.8  99.5813u 1.8
+ 99.5833u 0  103.4875u 0  103.4895u 1.8  105.4487u 1.8
+ 105.4507u 0  142.5500u 0  142.5520u 1.8  146.4563u 1.8
+ 146.4582u 0  150.3625u 0  150.3645u 1.8  154.2688u 1.8
+ 154.2708u 0  169.8938u 0  169.8958u 1.8  173.8000u 1.8
+ 173.8020u 0  177.7063u 0  177.7082u 1.8  181.6125u 1.8
+ 181.6145u 0  185.5188u 0  185.5208u 1.8  187.4800u 1.8
+ 187.4820u 0  201.1438u 0  201.1458u 1.8  205.0500u 1.8
+ 205.0520u 0  208.9563u 0  208.9582u 1.8  210.9175u 1.8
+ 210.9195u 0  224.5813u 0  224.5833u 1.8  228.4875u 1.8
+ 228.4895u 0
+ )
rpar par_src par 1k

* first integrator output
vx1p x1p_src 0 pwl(
+ 0.0000u 0.9  28.3438u 0.9  28.3458u 1.025  36.1562u 1.025
+ 36.1583u 0.9
+ )
rx1p x1p_src x1p 1k
vx1n x1n_src 0 pwl(
+ 0.0000u 0.9  28.3438u 0.9  28.3458u 0.775  36.1562u 0.775
+ 36.1583u 0.9
+ )
rx1n x1n_src x1n 1k

* input, changed only while the input array holds the references
vvinp vinp_src 0 pwl(
+ 0.0000u 0.9  53.6813u 0.9  53.6833u 1.025  59.5937u 1.025
+ 59.5957u 0.9  120.0875u 0.9  120.0895u 1.025  123.9937u 1.025
+ 123.9957u 0.9  139.6188u 0.9  139.6208u 1.025  143.5250u 1.025
+ 143.5270u 0.9  170.8688u 0.9  170.8708u 1.025  174.7750u 1.025
+ 174.7770u 0.9
+ )
rvinp vinp_src vinp 1k
vvinn vinn_src 0 pwl(
+ 0.0000u 0.9  53.6813u 0.9  53.6833u 0.775  59.5937u 0.775
+ 59.5957u 0.9  120.0875u 0.9  120.0895u 0.775  123.9937u 0.775
+ 123.9957u 0.9  139.6188u 0.9  139.6208u 0.775  143.5250u 0.775
+ 143.5270u 0.9  170.8688u 0.9  170.8708u 0.775  174.7750u 0.775
+ 174.7770u 0.9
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
+ 0.0000u 0  76.1438u 0  76.1458u 1.8  78.0987u 1.8
+ 78.1008u 0  101.5362u 0  101.5383u 1.8  103.4875u 1.8
+ 103.4895u 0
+ )
rsel0_4 sel0_4_src sel0_4 1k
vsel1_4 sel1_4_src 0 pwl(
+ 0.0000u 0  205.0500u 0  205.0520u 1.8  208.9563u 1.8
+ 208.9582u 0  224.5813u 0  224.5833u 1.8  228.4875u 1.8
+ 228.4895u 0
+ )
rsel1_4 sel1_4_src sel1_4 1k

* ============================================================================
* Run and figures
* ============================================================================
.control
save ap an
tran 5n 230.4688u
let adiff = v(ap) - v(an)
linearize adiff
let step = time[1] - time[0]

* A 10 ns before the end of each phase 1, on the linearized grid
let a_x1_m1 = adiff[floor(21.4213e-6/step + 0.5)]
let a_x1_0 = adiff[floor(25.3275e-6/step + 0.5)]
let a_x1_1 = adiff[floor(29.2338e-6/step + 0.5)]
let a_x1_2 = adiff[floor(33.1400e-6/step + 0.5)]
let a_input_x_m1 = adiff[floor(44.8587e-6/step + 0.5)]
let a_input_x_0 = adiff[floor(48.7650e-6/step + 0.5)]
let a_input_x_1 = adiff[floor(52.6713e-6/step + 0.5)]
let a_input_x_2 = adiff[floor(56.5775e-6/step + 0.5)]
let a_input_d_m1 = adiff[floor(68.2963e-6/step + 0.5)]
let a_input_d_0 = adiff[floor(72.2025e-6/step + 0.5)]
let a_input_d_1 = adiff[floor(76.1088e-6/step + 0.5)]
let a_input_d_2 = adiff[floor(80.0150e-6/step + 0.5)]
let a_z1_d_m1 = adiff[floor(91.7338e-6/step + 0.5)]
let a_z1_d_0 = adiff[floor(95.6400e-6/step + 0.5)]
let a_z1_d_1 = adiff[floor(99.5463e-6/step + 0.5)]
let a_z1_d_2 = adiff[floor(103.4525e-6/step + 0.5)]
let a_z1_a_m1 = adiff[floor(115.1713e-6/step + 0.5)]
let a_z1_a_0 = adiff[floor(119.0775e-6/step + 0.5)]
let a_z1_a_1 = adiff[floor(122.9838e-6/step + 0.5)]
let a_z1_a_2 = adiff[floor(126.8900e-6/step + 0.5)]
let a_z2_a_par1_m1 = adiff[floor(138.6088e-6/step + 0.5)]
let a_z2_a_par1_0 = adiff[floor(142.5150e-6/step + 0.5)]
let a_z2_a_par1_1 = adiff[floor(146.4212e-6/step + 0.5)]
let a_z2_a_par1_2 = adiff[floor(150.3275e-6/step + 0.5)]
let a_z2_a_par1_3 = adiff[floor(154.2337e-6/step + 0.5)]
let a_z2_a_par0_m1 = adiff[floor(165.9525e-6/step + 0.5)]
let a_z2_a_par0_0 = adiff[floor(169.8588e-6/step + 0.5)]
let a_z2_a_par0_1 = adiff[floor(173.7650e-6/step + 0.5)]
let a_z2_a_par0_2 = adiff[floor(177.6712e-6/step + 0.5)]
let a_z2_a_par0_3 = adiff[floor(181.5775e-6/step + 0.5)]
let a_z2_a_par0_4 = adiff[floor(185.4837e-6/step + 0.5)]
let a_z2_d_par1_m1 = adiff[floor(197.2025e-6/step + 0.5)]
let a_z2_d_par1_0 = adiff[floor(201.1088e-6/step + 0.5)]
let a_z2_d_par1_1 = adiff[floor(205.0150e-6/step + 0.5)]
let a_z2_d_par1_2 = adiff[floor(208.9212e-6/step + 0.5)]
let a_z2_d_par0_m1 = adiff[floor(220.6400e-6/step + 0.5)]
let a_z2_d_par0_0 = adiff[floor(224.5463e-6/step + 0.5)]
let a_z2_d_par0_1 = adiff[floor(228.4525e-6/step + 0.5)]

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
