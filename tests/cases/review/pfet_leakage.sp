* Off-state leakage of 0.42 and 1.2 um pfets at fs, 125 C, 1.95 V
* Run from this folder: sed "s|PDK_ROOT|$PDK_ROOT|" pfet_leakage.sp > leak.sp; ngspice -b leak.sp
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" fs
.temp 125
.option scale=1e-6

* held 0: drain at ground, gate and source at VDD
vdd vdd 0 1.95
vd d 0 0
xstd042 d vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vd2 d2 0 0
xstd120 d2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
vd3 d3 0 0
xhvt042 d3 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
vd4 d4 0 0
xhvt120 d4 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15

.control
op
let std042 = i(vd) * 1e9
let std120 = i(vd2) * 1e9
let hvt042 = i(vd3) * 1e9
let hvt120 = i(vd4) * 1e9
echo "leak_std_042_nA = $&std042"
echo "leak_std_120_nA = $&std120"
echo "leak_hvt_042_nA = $&hvt042"
echo "leak_hvt_120_nA = $&hvt120"
.endc
.end
