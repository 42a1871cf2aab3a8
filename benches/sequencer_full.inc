* the sequencer and alarm latch through d_cosim, full timing, START held high
vsequencer_control sequencer_control 0 0
asequencer_clock sequencer_control d_clk sequencer_clock
.model sequencer_clock d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0)

* a source with corners on the clock edges where the phase controls change, and at the end of the
* bridges' 5 ns ramps, so the solver lands on each of them
vsequencer_edges sequencer_edges 0 pwl(0 0 0.5u 0 0.505u 1 49.5u 1 49.505u 0 50.5u 0 50.505u 1
+ 60.5u 1 60.505u 0 1060.5u 0 1060.505u 1 1070.5u 1 1070.505u 0 2070.5u 0 2070.505u 1 2080.5u 1
+ 2080.505u 0)
rsequencer_edges sequencer_edges 0 1k

vsequencer_reset sequencer_reset 0 pwl(0 0 0.2u 0 0.3u {vdd})
vthr_in thr_in 0 {vdd}
voff_in off_in 0 {vdd}
vabort abort 0 0
asequencer_in [sequencer_reset vdd abort thr_in off_in cmpc cmpa]
+ [d_rst_n d_start d_abort d_thr_in d_off_in d_cmpc d_cmpa] sequencer_adc
.model sequencer_adc adc_bridge(in_low={vdd/3} in_high={2*vdd/3})

asequencer [d_clk d_rst_n d_start d_abort d_thr_in d_thr_in d_thr_in d_thr_in d_thr_in
+ d_off_in d_off_in d_off_in d_off_in d_off_in d_cmpc d_cmpa]
+ [d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_off4 d_off3 d_off2 d_off1 d_off0
+ d_en d_sg d_smp d_cat d_ano d_sht d_dn d_dp d_alarm_cat d_alarm_ano] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/full/stim_ctrl.so"

asequencer_out [d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_off4 d_off3 d_off2 d_off1 d_off0
+ d_en d_sg d_smp d_cat d_ano d_sht d_dn d_dp d_alarm_cat d_alarm_ano]
+ [thr4_out thr3_out thr2_out thr1_out thr0_out off4_out off3_out off2_out off1_out off0_out
+ en_out sg_out smp_out cat_out ano_out sht_out dn_out dp_out alarm_cat alarm_ano] sequencer_dac
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* each output drives its pin through 2 kOhm into 1 pF, as a logic output through its wiring would;
* straight from the bridges, or through the resistor alone, charge stopped with a time step too
* small at SMP falling at some corners and samples
rsequencer_thr4 thr4_out thr4 2k
csequencer_thr4 thr4 0 1p
rsequencer_thr3 thr3_out thr3 2k
csequencer_thr3 thr3 0 1p
rsequencer_thr2 thr2_out thr2 2k
csequencer_thr2 thr2 0 1p
rsequencer_thr1 thr1_out thr1 2k
csequencer_thr1 thr1 0 1p
rsequencer_thr0 thr0_out thr0 2k
csequencer_thr0 thr0 0 1p
rsequencer_off4 off4_out off4 2k
csequencer_off4 off4 0 1p
rsequencer_off3 off3_out off3 2k
csequencer_off3 off3 0 1p
rsequencer_off2 off2_out off2 2k
csequencer_off2 off2 0 1p
rsequencer_off1 off1_out off1 2k
csequencer_off1 off1 0 1p
rsequencer_off0 off0_out off0 2k
csequencer_off0 off0 0 1p
rsequencer_en en_out en 2k
csequencer_en en 0 1p
rsequencer_sg sg_out sg 2k
csequencer_sg sg 0 1p
rsequencer_smp smp_out smp 2k
csequencer_smp smp 0 1p
rsequencer_cat cat_out cat 2k
csequencer_cat cat 0 1p
rsequencer_ano ano_out ano 2k
csequencer_ano ano 0 1p
rsequencer_sht sht_out sht 2k
csequencer_sht sht 0 1p
rsequencer_dn dn_out dn 2k
csequencer_dn dn 0 1p
rsequencer_dp dp_out dp 2k
csequencer_dp dp 0 1p
