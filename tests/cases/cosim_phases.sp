cosim_phases: the short-timing sequencer model alone in ngspice, START held high
* d_cosim ports: clk rst_n start abort_on_alarm thr_in[4:0] off_in[4:0] cmpc cmpa, then
* thr[4:0] off[4:0] en sg smp cat ano sht dn dp alarm_cat alarm_ano
vcontrol control 0 0
aclock control clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0)
vhigh high 0 3.3
vlow low 0 0
vreset reset 0 pwl(0 0 2.2u 0 2.3u 3.3)
ain [high low reset] [one zero rst_n] adc
.model adc adc_bridge(in_low=1.0 in_high=2.0)
acontrol [clk rst_n one zero one one one one one one one one one one zero zero]
+ [t4 t3 t2 t1 t0 o4 o3 o2 o1 o0 en sg smp cat ano sht dn dp alarm_cat alarm_ano] null control
.model control d_cosim simulation="@MODEL@"
aout [en sg smp cat ano sht dn dp] [en_v sg_v smp_v cat_v ano_v sht_v dn_v dp_v] dac
.model dac dac_bridge(out_low=0 out_high=3.3)
.control
tran 0.1u 760u
meas tran smp_rise when v(smp_v)=1.65 rise=1
meas tran smp_fall when v(smp_v)=1.65 fall=1
meas tran sg_fall when v(sg_v)=1.65 fall=1
meas tran dn_fall when v(dn_v)=1.65 fall=1
meas tran cat_rise when v(cat_v)=1.65 rise=1
meas tran cat_fall when v(cat_v)=1.65 fall=1
meas tran dp_fall when v(dp_v)=1.65 fall=1
meas tran ano_rise when v(ano_v)=1.65 rise=1
meas tran ano_fall when v(ano_v)=1.65 fall=1
meas tran en_fall when v(en_v)=1.65 fall=1
meas tran sht_rise when v(sht_v)=1.65 rise=1
meas tran smp_next when v(smp_v)=1.65 rise=2
.endc
.end
