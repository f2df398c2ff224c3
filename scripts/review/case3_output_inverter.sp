Case 3 of the second review: output inverter threshold against a shared latch node

* Supply and the shared latch level
.param vdd=1.2 vshared=0.6

* Device sizes in um
.param w_nfet=0.42 l_nfet=0.15 l_pfet=0.35
.param w_pfet_narrow=0.42 w_pfet_wide=0.84

* The corner is the section name on this line.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option TEMP=27

* Output inverter
.subckt inverter in out vdd vss w_pfet=0.42
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt W={w_nfet} L={l_nfet}
XMp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_pfet} L={l_pfet}
.ends

Vdd vdd 0 {vdd}
Vin in 0 {vshared}
Xnarrow in out_narrow vdd 0 inverter w_pfet={w_pfet_narrow}
Xwide in out_wide vdd 0 inverter w_pfet={w_pfet_wide}

.csparam vshared={vshared}

.control
set num_threads=1

* Sweep at each temperature of the corner
foreach temperature -40 27 125
  option temp=$temperature
  dc vin 0 1.2 1m
  echo
  echo temperature_c = $temperature
  foreach width narrow wide
    let crossing = v(out_{$width}) - v(in)
    meas dc threshold when crossing=0
    meas dc output_at_shared find v(out_{$width}) at=$&vshared
    echo {$width}_threshold_v = $&threshold
    echo {$width}_output_at_0p6_v = $&output_at_shared
  end
end
.endc

.end
