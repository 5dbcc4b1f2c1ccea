* Whole circuit for the full-circuit benches: hygro_afe, the sequencer in Icarus, its bridges and the sensor.
* The deck defines vsrc (supply before its 1 Ohm and 10 nH), pd_in, rst_in, clk_run and the params
* cx0 cx1 cx2 rx0 rx1 rx2 and logic_high (the level of the bench's own control inputs).
.include ../spice/cvc_core.spice
.include ../spice/hygro_afe.spice
.include sensor.spice

* supply
rsup vsrc vsl 1
lsup vsl VDD 10n
vsup VDD vdd_afe dc 0

* host clock, 20 MHz in the digital domain, stopped while clk_run is low
vclkctl clkctl 0 dc 0
aclkosc clkctl clk_free clock_20m
.model clock_20m d_osc(cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10)
aclkrun [clk_run rst_in] [clk_enable rst_n_d] to_logic
aclkand [clk_free clk_enable] clk_d and_gate
.model and_gate d_and(rise_delay=1e-10 fall_delay=1e-10)

* sequencer. Its inputs see one threshold at half the macro's supply, so q is never unknown; its outputs
* reach the blocks as a logic cell's would, at the macro's supply, through 100 Ohm with 2 ns edges.
bq q_rel 0 v='v(q) - 0.5 * v(VDD)'
bseqrst seq_rst_n_rel 0 v='v(seq_rst_n) - 0.5 * v(VDD)'
aq [q_rel seq_rst_n_rel] [q_d seq_rst_n_d] to_logic_rel
.model to_logic_rel adc_bridge(in_low=0 in_high=0 rise_delay=1e-10 fall_delay=1e-10)
aseq [clk_d rst_n_d seq_rst_n_d q_d] [clk_alive_d err_d rdy_d sel1_d sel0_d ph2_d ph1_d ph0_d
+ sel_x_d sel_ref_d sel_off_d up_d dn_d cvc_rst_d sample1_d sample2_d pump1_d pump2_d pump_pol_d
+ int_rst_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hygro_seq_cosim.vvp"]
aout [clk_alive_d err_d rdy_d sel1_d sel0_d ph2_d ph1_d ph0_d sel_x_d sel_ref_d sel_off_d up_d dn_d cvc_rst_d
+ sample1_d sample2_d pump1_d pump2_d pump_pol_d int_rst_d]
+ [clk_alive_u err_u rdy_u sel1_u sel0_u ph2_u ph1_u ph0_u sel_x_u sel_ref_u sel_off_u up_u dn_u cvc_rst_u
+ sample1_u sample2_u pump1_u pump2_u pump_pol_u int_rst_u] to_unit
.model to_logic adc_bridge(in_low={0.5 * logic_high} in_high={0.5 * logic_high} rise_delay=1e-10 fall_delay=1e-10)
.model to_unit dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)
.subckt at_supply unit out VDD
bout out 0 v='v(unit) * v(VDD)'
.ends at_supply
xlalive clk_alive_u clk_alive_b VDD at_supply
xlerr err_u err_b VDD at_supply
xlrdy rdy_u rdy_b VDD at_supply
xlsel1 sel1_u sel1_b VDD at_supply
xlsel0 sel0_u sel0_b VDD at_supply
xlph2 ph2_u ph2_b VDD at_supply
xlph1 ph1_u ph1_b VDD at_supply
xlph0 ph0_u ph0_b VDD at_supply
xlselx sel_x_u sel_x_b VDD at_supply
xlselr sel_ref_u sel_ref_b VDD at_supply
xlselo sel_off_u sel_off_b VDD at_supply
xlup up_u up_b VDD at_supply
xldn dn_u dn_b VDD at_supply
xlcrst cvc_rst_u cvc_rst_b VDD at_supply
xls1 sample1_u sample1_b VDD at_supply
xls2 sample2_u sample2_b VDD at_supply
xlp1 pump1_u pump1_b VDD at_supply
xlp2 pump2_u pump2_b VDD at_supply
xlpol pump_pol_u pump_pol_b VDD at_supply
xlirst int_rst_u int_rst_b VDD at_supply
ralive clk_alive_b clk_alive 100
rerr err_b err_i 100
rrdy rdy_b rdy_i 100
rsel1 sel1_b sel1_i 100
rsel0 sel0_b sel0_i 100
rph2 ph2_b ph2_i 100
rph1 ph1_b ph1_i 100
rph0 ph0_b ph0_i 100
rselx sel_x_b sel_x 100
rselr sel_ref_b sel_ref 100
rselo sel_off_b sel_off 100
rup up_b up 100
rdn dn_b dn 100
rcrst cvc_rst_b cvc_rst 100
rs1 sample1_b sample1 100
rs2 sample2_b sample2 100
rp1 pump1_b pump1 100
rp2 pump2_b pump2 100
rpol pump_pol_b pump_pol 100
rirst int_rst_b int_rst 100
rpd pd_in PD 100

* cycle counter of the bench: SEL1 falls as each cycle's first phase is labelled.
* step0 holds through the first cycle, step1 is the second, step2 the rest; each is written to waves.dat.
acount1 one clk_cycle NULL reset_count count1 nc1 step_flop
acount2 count1 clk_cycle NULL reset_count count2 nc2 step_flop
acount3 count2 clk_cycle NULL reset_count count3 nc3 step_flop
acount4 count3 clk_cycle NULL reset_count count4 nc4 step_flop
acount5 count4 clk_cycle NULL reset_count count5 nc5 step_flop
.model step_flop d_dff(clk_delay=1e-9 reset_delay=1e-9)
acycle sel1_d clk_cycle inverter
areset rst_n_d reset_count inverter
.model inverter d_inverter(rise_delay=1e-10 fall_delay=1e-10)
vhigh high 0 dc 1.8
aone [high] [one] to_logic_bench
astep0 count2 step0_d inverter
astep1 [count2 ~count3] step1_d and_gate
asteps [step0_d step1_d count3] [step0 step1 step2] to_bench
.model to_logic_bench adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)
.model to_bench dac_bridge(out_low=0 out_high=1.8 t_rise=2n t_fall=2n)

* A deck stops its run with 'stop when v(doneN) > 0.9' once it holds what it needs: doneN rises as
* phase 1 of the cycle after the N-th whole one is labelled, so the edge that closes that cycle's
* first phase, which the period script needs, is in the run.
adone1 [count2 ph0_d] done1_d and_gate
adone2 [count3 ph0_d] done2_d and_gate
adone3 [count4 ph0_d] done3_d and_gate
.model and3_gate d_and(rise_delay=1e-10 fall_delay=1e-10)
adones [done1_d done2_d done3_d] [done1 done2 done3] to_bench

* the macro and its sensor
xafe vdd_afe 0 PD clk_alive DOFF SOFF DREF SREF DX SX
+ sel_off sel_ref sel_x up dn cvc_rst sample1 sample2 pump1 pump2 pump_pol int_rst
+ sel1_i sel0_i ph2_i ph1_i ph0_i rdy_i err_i
+ q hdr_off seq_rst_n OUT SEL1 SEL0 PH2 PH1 PH0 RDY ERR hygro_afe
xsensor DOFF SOFF DREF SREF DX SX step0 step1 step2 0 sensor
+ cx0={cx0} cx1={cx1} cx2={cx2} rx0={rx0} rx1={rx1} rx2={rx2}

* output loads, a logic input each
cout OUT 0 5f
csel1 SEL1 0 5f
csel0 SEL0 0 5f
cph2 PH2 0 5f
cph1 PH1 0 5f
cph0 PH0 0 5f
crdy RDY 0 5f
cerr ERR 0 5f
