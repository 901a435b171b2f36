* Held-output disturbance from inputs moving during hold, C2MOS NAND2, NOR2 and latch at ff, 125 C, 1.95 V
* Run from this folder: sed -e "s|PDK_ROOT|$PDK_ROOT|" -e "s|NETLISTS|../../../build/signoff/gecas/netlists|" hold_disturb.sp > hd.sp; ngspice -b hd.sp
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 125
.param vdd=1.95

.include "NETLISTS/gecas16__c2nand2_1.spice"
.include "NETLISTS/gecas16__c2nand2_2.spice"
.include "NETLISTS/gecas16__c2nor2_1.spice"
.include "NETLISTS/gecas16__c2nor2_2.spice"
.include "NETLISTS/gecas16__c2lat_1.spice"

* supplies
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.95
vvpwr vpwr 0 1.95

* clock, hold from 5 ns
vc c 0 pwl(0 0 5n 0 5.08n 1.95)
vcb cb 0 pwl(0 1.95 5n 1.95 5.08n 0)

* input waveforms
* Every case has its last input edge at 14 ns and earlier ones at 8 and 11 ns.
vr8f14 r8f14 0 pwl(0 0 8n 0 8.08n 1.95 14n 1.95 14.08n 0)
vr8f11 r8f11 0 pwl(0 0 8n 0 8.08n 1.95 11n 1.95 11.08n 0)
vf8r14 f8r14 0 pwl(0 1.95 8n 1.95 8.08n 0 14n 0 14.08n 1.95)
vf8r11 f8r11 0 pwl(0 1.95 8n 1.95 8.08n 0 11n 0 11.08n 1.95)
vr11f14 r11f14 0 pwl(0 0 11n 0 11.08n 1.95 14n 1.95 14.08n 0)
vf11r14 f11r14 0 pwl(0 1.95 11n 1.95 11.08n 0 14n 0 14.08n 1.95)
vf11 f11 0 pwl(0 1.95 11n 1.95 11.08n 0)
vf14 f14 0 pwl(0 1.95 14n 1.95 14.08n 0)
vr11 r11 0 pwl(0 0 11n 0 11.08n 1.95)
vr14 r14 0 pwl(0 0 14n 0 14.08n 1.95)

* nand2 held 1, series pull-down
xnd1al r8f14 f11 c cb vgnd vnb vpb vpwr nd1al gecas16__c2nand2_1
xnd1bl r8f11 f14 c cb vgnd vnb vpb vpwr nd1bl gecas16__c2nand2_1
xnd2al r8f14 f11 c cb vgnd vnb vpb vpwr nd2al gecas16__c2nand2_2
xnd2bl r8f11 f14 c cb vgnd vnb vpb vpwr nd2bl gecas16__c2nand2_2

* nand2 held 0, one input pulsed low
xnd1ap f11r14 vpwr c cb vgnd vnb vpb vpwr nd1ap gecas16__c2nand2_1
xnd1bp vpwr f11r14 c cb vgnd vnb vpb vpwr nd1bp gecas16__c2nand2_1
xnd2ap f11r14 vpwr c cb vgnd vnb vpb vpwr nd2ap gecas16__c2nand2_2
xnd2bp vpwr f11r14 c cb vgnd vnb vpb vpwr nd2bp gecas16__c2nand2_2

* nor2 held 0, series pull-up
xnr1al f8r14 r11 c cb vgnd vnb vpb vpwr nr1al gecas16__c2nor2_1
xnr1bl f8r11 r14 c cb vgnd vnb vpb vpwr nr1bl gecas16__c2nor2_1
xnr2al f8r14 r11 c cb vgnd vnb vpb vpwr nr2al gecas16__c2nor2_2
xnr2bl f8r11 r14 c cb vgnd vnb vpb vpwr nr2bl gecas16__c2nor2_2

* nor2 held 1, one input pulsed high
xnr1ap r11f14 vgnd c cb vgnd vnb vpb vpwr nr1ap gecas16__c2nor2_1
xnr1bp vgnd r11f14 c cb vgnd vnb vpb vpwr nr1bp gecas16__c2nor2_1
xnr2ap r11f14 vgnd c cb vgnd vnb vpb vpwr nr2ap gecas16__c2nor2_2
xnr2bp vgnd r11f14 c cb vgnd vnb vpb vpwr nr2bp gecas16__c2nor2_2

* latch, D pulsed
xlt1 r11f14 c cb vgnd vnb vpb vpwr lt1 gecas16__c2lat_1
xlt0 f11r14 c cb vgnd vnb vpb vpwr lt0 gecas16__c2lat_1

* loads
cnd1al nd1al 0 2f
cnd1bl nd1bl 0 2f
cnd2al nd2al 0 2f
cnd2bl nd2bl 0 2f
cnd1ap nd1ap 0 2f
cnd1bp nd1bp 0 2f
cnd2ap nd2ap 0 2f
cnd2bp nd2bp 0 2f
cnr1al nr1al 0 2f
cnr1bl nr1bl 0 2f
cnr2al nr2al 0 2f
cnr2bl nr2bl 0 2f
cnr1ap nr1ap 0 2f
cnr1bp nr1bp 0 2f
cnr2ap nr2ap 0 2f
cnr2bp nr2bp 0 2f
clt1 lt1 0 2f
clt0 lt0 0 2f

.option klu method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12

.control
tran 1p 20n 0 5p

* levels before the first and last input edges and after the last
foreach n nd1al nd1bl nd2al nd2bl nd1ap nd1bp nd2ap nd2bp nr1al nr1bl nr2al nr2bl nr1ap nr1bp nr2ap nr2bp lt1 lt0
  meas tran y07_$n find v($n) at=7n
  meas tran y13_$n find v($n) at=13n
  meas tran y19_$n find v($n) at=19n
end

* held 1 reports the drop, held 0 the rise
* The seq figures run from 1 ns before the first input edge of the hold, so they also take in the earlier turn-off edge.
foreach n nd1al nd1bl nd2al nd2bl nr1ap nr1bp nr2ap nr2bp lt1
  let d_$n = y13_$n - y19_$n
  let s_$n = y07_$n - y19_$n
end
foreach n nd1ap nd1bp nd2ap nd2bp nr1al nr1bl nr2al nr2bl lt0
  let d_$n = y19_$n - y13_$n
  let s_$n = y19_$n - y07_$n
end

* last edge
echo "nand2_1_held1_a_last_drop_v = $&d_nd1al"
echo "nand2_1_held1_b_last_drop_v = $&d_nd1bl"
echo "nand2_2_held1_a_last_drop_v = $&d_nd2al"
echo "nand2_2_held1_b_last_drop_v = $&d_nd2bl"
echo "nand2_1_held0_a_pulse_rise_v = $&d_nd1ap"
echo "nand2_1_held0_b_pulse_rise_v = $&d_nd1bp"
echo "nand2_2_held0_a_pulse_rise_v = $&d_nd2ap"
echo "nand2_2_held0_b_pulse_rise_v = $&d_nd2bp"
echo "nor2_1_held0_a_last_rise_v = $&d_nr1al"
echo "nor2_1_held0_b_last_rise_v = $&d_nr1bl"
echo "nor2_2_held0_a_last_rise_v = $&d_nr2al"
echo "nor2_2_held0_b_last_rise_v = $&d_nr2bl"
echo "nor2_1_held1_a_pulse_drop_v = $&d_nr1ap"
echo "nor2_1_held1_b_pulse_drop_v = $&d_nr1bp"
echo "nor2_2_held1_a_pulse_drop_v = $&d_nr2ap"
echo "nor2_2_held1_b_pulse_drop_v = $&d_nr2bp"
echo "lat_1_held1_d_pulse_drop_v = $&d_lt1"
echo "lat_1_held0_d_pulse_rise_v = $&d_lt0"

* whole input sequence
echo "nand2_1_held1_a_last_seq_drop_v = $&s_nd1al"
echo "nand2_1_held1_b_last_seq_drop_v = $&s_nd1bl"
echo "nand2_2_held1_a_last_seq_drop_v = $&s_nd2al"
echo "nand2_2_held1_b_last_seq_drop_v = $&s_nd2bl"
echo "nand2_1_held0_a_pulse_seq_rise_v = $&s_nd1ap"
echo "nand2_1_held0_b_pulse_seq_rise_v = $&s_nd1bp"
echo "nand2_2_held0_a_pulse_seq_rise_v = $&s_nd2ap"
echo "nand2_2_held0_b_pulse_seq_rise_v = $&s_nd2bp"
echo "nor2_1_held0_a_last_seq_rise_v = $&s_nr1al"
echo "nor2_1_held0_b_last_seq_rise_v = $&s_nr1bl"
echo "nor2_2_held0_a_last_seq_rise_v = $&s_nr2al"
echo "nor2_2_held0_b_last_seq_rise_v = $&s_nr2bl"
echo "nor2_1_held1_a_pulse_seq_drop_v = $&s_nr1ap"
echo "nor2_1_held1_b_pulse_seq_drop_v = $&s_nr1bp"
echo "nor2_2_held1_a_pulse_seq_drop_v = $&s_nr2ap"
echo "nor2_2_held1_b_pulse_seq_drop_v = $&s_nr2bp"
echo "lat_1_held1_d_pulse_seq_drop_v = $&s_lt1"
echo "lat_1_held0_d_pulse_seq_rise_v = $&s_lt0"
.endc
.end
