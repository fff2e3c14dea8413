* ----------------------------------------------------------------------------
* csd_phases.inc  bench clock phases and reset
* ----------------------------------------------------------------------------

* 256 kHz, phases high 1.9 us with about 50 ns gaps; the delayed phases fall
* 8 ns after their phase for bottom-plate sampling, and clk rises 25 ns after
* phi1 falls, inside the gap
.param tclk         = 3.90625u
.param tedge        = 2n
.param reset_cycles = 16
.csparam tclk = {tclk}

* Each source is 0 V at DC, so that a loop bench can freeze a phase with
* alter. A transient starts from the pulse or PWL value at time zero.

* phase drivers, 200 Ohm each
vphi1  phi1_src  0 dc 0 pulse(0 {vdd} 0      {tedge} {tedge} 1.898u {tclk})
rphi1  phi1_src  phi1  200
vphi1d phi1d_src 0 dc 0 pulse(0 {vdd} 0      {tedge} {tedge} 1.906u {tclk})
rphi1d phi1d_src phi1d 200
vphi2  phi2_src  0 dc 0 pulse(0 {vdd} 1.953u {tedge} {tedge} 1.898u {tclk})
rphi2  phi2_src  phi2  200
vphi2d phi2d_src 0 dc 0 pulse(0 {vdd} 1.953u {tedge} {tedge} 1.906u {tclk})
rphi2d phi2d_src phi2d 200
vclk   clk_src   0 dc 0 pulse(0 {vdd} 1.925u {tedge} {tedge} 1.951u {tclk})
rclk   clk_src   clk   200

* reset for reset_cycles, released in the gap before phase 1
vrst rst_src 0 dc 0 pwl(0 {vdd} {reset_cycles*tclk-20n} {vdd} {reset_cycles*tclk-18n} 0)
rrst rst_src rst 200
