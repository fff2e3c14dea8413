* ----------------------------------------------------------------------------
* csd_dwa_cosim.inc  DWA logic co-simulated through d_cosim
* ----------------------------------------------------------------------------

* ============================================================================
* Inputs
* ============================================================================

* one threshold at half supply, so a slow edge never reads as unknown
aadc_dwa [clk rst t7 t6 t5 t4 t3 t2 t1 t0]
+ [dwa_clk dwa_rst dwa_t7 dwa_t6 dwa_t5 dwa_t4 dwa_t3 dwa_t2 dwa_t1 dwa_t0] dwa_adc
.model dwa_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* ============================================================================
* Logic
* ============================================================================

* vectors are most significant bit first: clk, rst, t7 .. t0 in and
* sel0[7:0], sel1[7:0], par, code[3:0] out
adwa [dwa_clk dwa_rst dwa_t7 dwa_t6 dwa_t5 dwa_t4 dwa_t3 dwa_t2 dwa_t1 dwa_t0]
+ [dwa_sel0_7 dwa_sel0_6 dwa_sel0_5 dwa_sel0_4 dwa_sel0_3 dwa_sel0_2 dwa_sel0_1 dwa_sel0_0
+  dwa_sel1_7 dwa_sel1_6 dwa_sel1_5 dwa_sel1_4 dwa_sel1_3 dwa_sel1_2 dwa_sel1_1 dwa_sel1_0
+  dwa_par dwa_code3 dwa_code2 dwa_code1 dwa_code0] dwa_logic
.model dwa_logic d_cosim simulation="$ROOT/build/dwa/dwa_cosim.so"

* ============================================================================
* Outputs
* ============================================================================

* 1 kOhm per output stands for the driver of a standard cell
adac_dwa [dwa_sel0_7 dwa_sel0_6 dwa_sel0_5 dwa_sel0_4 dwa_sel0_3 dwa_sel0_2 dwa_sel0_1 dwa_sel0_0
+  dwa_sel1_7 dwa_sel1_6 dwa_sel1_5 dwa_sel1_4 dwa_sel1_3 dwa_sel1_2 dwa_sel1_1 dwa_sel1_0
+  dwa_par dwa_code3 dwa_code2 dwa_code1 dwa_code0]
+ [dwa_sel0_7_drive dwa_sel0_6_drive dwa_sel0_5_drive dwa_sel0_4_drive dwa_sel0_3_drive dwa_sel0_2_drive dwa_sel0_1_drive dwa_sel0_0_drive
+  dwa_sel1_7_drive dwa_sel1_6_drive dwa_sel1_5_drive dwa_sel1_4_drive dwa_sel1_3_drive dwa_sel1_2_drive dwa_sel1_1_drive dwa_sel1_0_drive
+  dwa_par_drive dwa_code3_drive dwa_code2_drive dwa_code1_drive dwa_code0_drive] dwa_dac
.model dwa_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

rdwa_sel0_7 dwa_sel0_7_drive sel0_7 1k
rdwa_sel0_6 dwa_sel0_6_drive sel0_6 1k
rdwa_sel0_5 dwa_sel0_5_drive sel0_5 1k
rdwa_sel0_4 dwa_sel0_4_drive sel0_4 1k
rdwa_sel0_3 dwa_sel0_3_drive sel0_3 1k
rdwa_sel0_2 dwa_sel0_2_drive sel0_2 1k
rdwa_sel0_1 dwa_sel0_1_drive sel0_1 1k
rdwa_sel0_0 dwa_sel0_0_drive sel0_0 1k
rdwa_sel1_7 dwa_sel1_7_drive sel1_7 1k
rdwa_sel1_6 dwa_sel1_6_drive sel1_6 1k
rdwa_sel1_5 dwa_sel1_5_drive sel1_5 1k
rdwa_sel1_4 dwa_sel1_4_drive sel1_4 1k
rdwa_sel1_3 dwa_sel1_3_drive sel1_3 1k
rdwa_sel1_2 dwa_sel1_2_drive sel1_2 1k
rdwa_sel1_1 dwa_sel1_1_drive sel1_1 1k
rdwa_sel1_0 dwa_sel1_0_drive sel1_0 1k
rdwa_par    dwa_par_drive    par    1k
rdwa_code3  dwa_code3_drive  code3  1k
rdwa_code2  dwa_code2_drive  code2  1k
rdwa_code1  dwa_code1_drive  code1  1k
rdwa_code0  dwa_code0_drive  code0  1k
