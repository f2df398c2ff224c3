Static noise case: one input finger at the mid-integration bias into a load, its trrandom source against .noise

* Bias of M1 halfway through the integration at tt, from the noise bench's run
.param gate=0.84 source=0.1693 drain=0.8546
.param rload=10k capacitance=30f step=40p span=2u settle=20n
.param noise_finger=0 supply_load=0.8546

* One finger of M1, every terminal forced, for the .noise sizing
Vgate_forced gate_forced 0 {gate} ac 1
Vsource_forced source_forced 0 {source}
Vdrain_forced drain_supply 0 {drain}
Vsense drain_supply drain_forced 0
Hsense sense 0 Vsense 1
Xforced drain_forced gate_forced source_forced 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.855 as=0.855 pd=6.57 ps=6.57

* The same finger into a resistor and a capacitor
* The supply is set so that the drain sits at the forced drain voltage.
Vgate gate 0 {gate} ac 1
Vsource source 0 {source}
Xload load gate source 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
Rload load supply {rload} noisy=0
Vsupply supply 0 {supply_load}
Cload load 0 {capacitance}
Inoise load source trrandom(2 {step} 0 {noise_finger} 0)

.csparam step={step} span={span} settle={settle} rload={rload} drain={drain}

.control
set num_threads=1

* Supply of the load for the forced drain voltage
op
let id_forced = @m.xforced.msky130_fd_pr__nfet_01v8_lvt[id]
let supply_value = drain + id_forced * rload
set supply_value = "$&supply_value"
alter vsupply dc = $supply_value
op
let drain_offset = v(load) - drain
set drain_offset = "$&drain_offset"
echo drain_offset_v = $drain_offset

* Drain-current density and the rms of the held samples, as the noise bench sizes them
noise v(sense) vgate_forced dec 5 100meg 10g
setplot previous
let density = vecmin(onoise_spectrum)^2
let rms = sqrt(density / (2 * step))
set rms = "$&rms"
echo density_a2_per_hz = $&density

* .noise of the load node over the band that the transient sees
let lowest = 1 / span
let highest = 1 / (2 * step)
noise v(load) vgate dec 20 $&lowest $&highest
let dot_noise = onoise_total
echo dot_noise_v = $&dot_noise
set dot_noise = "$&dot_noise"

* Transient with the source, from the same bias
alterparam noise_finger = $rms
alterparam supply_load = $supply_value
reset
let t_stop = settle + span
set t_stop = "$&t_stop"
tran $&step $t_stop 0 $&step
meas tran level avg v(load) from=$&settle to=$t_stop
let deviation = (v(load) - level)^2
meas tran power integ deviation from=$&settle to=$t_stop
let transient = sqrt(power / span)
echo transient_v = $&transient
let ratio = transient / $dot_noise
echo ratio = $&ratio
.endc

.end
