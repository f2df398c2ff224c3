Input stage of the comparator over a transient integration, for the current-weighted gm/ID and the mean tail current

* Corner
* The Makefile rewrites the section here and the corner, temperature, input finger count and input length in the control block.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Supply, inputs and clock
.param vdd=1.2 vcm=0.84 dvin=1m vload=1.0
.param period=4n edge=50p
.csparam vdd=1.2 dvin=1m period=4n edge=50p

* Swept by alterparam
* Input finger width, count and length, tail switch length in um, and tail capacitor gate area in um^2
.param width=3 fingers=8 length=0.5 switch_length=0.25 ctail=96

* Diffusion per finger, in um
* Fingers of an array share a 0.28 um region with a neighbour, and a single device has the 0.285 um end extension.
.param shared=0.14 single=0.285

* Tail capacitor
* The gate sits on vdd and the channel on tailcap, so that the channel stays inverted while tailcap rises from 0 V.
.subckt tail_capacitor tailcap vdd vss
Xc tailcap vdd tailcap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 m={ctail/16}
+ ad={4*shared} as={4*shared} pd={4+2*shared} ps={4+2*shared}
.ends

* Node capacitors on a and b
* Gate area at 7.5 fF/um^2, the inverted gate of a 4 x 4 um nfet_01v8_lvt at 1 V and tt.
* Lengths are drawn on the 5 nm grid, so 50 fF is 4 x 1.665 um and not 4 x 1.6667 um.
.subckt node_capacitor_25 plate vss
Xc vss plate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.835
.ends

.subckt node_capacitor_50 plate vss
Xc vss plate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.665
.ends

.subckt node_capacitor_100 plate vss
Xc vss plate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.665 m=2
.ends

* Tail switch of 2 um fingers, with the tail current's ammeter
.subckt tail_switch common clk tailcap vss count=4
Vsense common drain 0
Xf drain clk tailcap vss sky130_fd_pr__nfet_01v8_lvt w=2 l={switch_length} m={count}
+ ad={2*shared} as={2*shared} pd={2+2*shared} ps={2+2*shared}
.ends

* Stage
* The ammeters on vdd and clk give the charge that each stage draws.
* M5 and M8 take their sources from vdd_load, so that the second stage's current stays out of q_vdd.
* The tail-enable pull-ups take their sources from clk outside the ammeter, so that q_clk counts only the input stage.
.subckt stage a b common tailcap clk_in vdd vdd_load load clk clkb vss vinp vinn vrefp vrefn
Vsupply vdd supply 0
Vclock clk clk_in 0

* Input devices
* Each array is one instance with the multiplier m, and ngspice reports gm and id of the whole array.
XM1 a vinp common vss sky130_fd_pr__nfet_01v8_lvt w={width} l={length} m={fingers}
+ ad={width*shared} as={width*shared} pd={width+2*shared} ps={width+2*shared}
XM3 a vrefn common vss sky130_fd_pr__nfet_01v8_lvt w={width} l={length} m={fingers}
+ ad={width*shared} as={width*shared} pd={width+2*shared} ps={width+2*shared}
XM2 b vrefp common vss sky130_fd_pr__nfet_01v8_lvt w={width} l={length} m={fingers}
+ ad={width*shared} as={width*shared} pd={width+2*shared} ps={width+2*shared}
XM4 b vinn common vss sky130_fd_pr__nfet_01v8_lvt w={width} l={length} m={fingers}
+ ad={width*shared} as={width*shared} pd={width+2*shared} ps={width+2*shared}

* Tail capacitor and its reset
XCtail tailcap supply vss tail_capacitor
XMreset tailcap clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=4
+ ad={1*shared} as={1*shared} pd={1+2*shared} ps={1+2*shared}

* Precharge and equalizer
XMA a clk_in supply supply sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
+ ad={1*shared} as={1*shared} pd={1+2*shared} ps={1+2*shared}
XMB b clk_in supply supply sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
+ ad={1*shared} as={1*shared} pd={1+2*shared} ps={1+2*shared}
XMeq a clk_in b supply sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad={0.84*single} as={0.84*single} pd={2*(0.84+single)} ps={2*(0.84+single)}

* Second-stage gates
XM5 load a vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
+ ad={1*shared} as={1*shared} pd={1+2*shared} ps={1+2*shared}
XM8 load b vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
+ ad={1*shared} as={1*shared} pd={1+2*shared} ps={1+2*shared}

* Tail-enable pull-ups and their reset
XMenable_a enable a clk vdd_load sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad={0.84*single} as={0.84*single} pd={2*(0.84+single)} ps={2*(0.84+single)}
XMenable_b enable b clk vdd_load sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad={0.84*single} as={0.84*single} pd={2*(0.84+single)} ps={2*(0.84+single)}
XMenable_reset enable clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad={0.42*single} as={0.42*single} pd={2*(0.42+single)} ps={2*(0.42+single)}
.ends

* Supplies, clock and inputs
* The input difference alternates between +dvin and -dvin from one compare to the next, switching in the middle of reset.
Vdd vdd 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vload load 0 {vload}
Vclk clk 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Vclkb clkb 0 pulse({vdd} 0 {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Vinp vinp 0 pulse({vcm+dvin/2} {vcm-dvin/2} {1.25*period} {edge} {edge} {period-edge} {2*period})
Vinn vinn 0 pulse({vcm-dvin/2} {vcm+dvin/2} {1.25*period} {edge} {edge} {period-edge} {2*period})
Vrefp vrefp 0 {vcm}
Vrefn vrefn 0 {vcm}

* Threshold of the M5 load pfet at vgs = vds = 0.6 V
Vprobe_gate probe_gate 0 0.6
Vprobe_drain probe_drain 0 0.6
Xvtp probe_drain probe_gate vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2

* One input finger, forced to points of the trajectory for .noise
* Hforced turns the drain current into a voltage, and the body stays on vss as in the stage.
Vforced_gate forced_gate 0 {vcm} ac 1
Vforced_drain forced_drain 0 {vdd}
Vforced_source forced_source 0 0
Xforced forced_drain forced_gate forced_source 0 sky130_fd_pr__nfet_01v8_lvt w={width} l={length}
+ ad={width*shared} as={width*shared} pd={width+2*shared} ps={width+2*shared}
Hforced sense 0 Vforced_drain 1

* Stage grid
* Each group is one configuration, in the order of the lists in the control block.
* 1: cnode=0 switch=8
Xs1 a1 b1 common1 tailcap1 clk_in1 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt1 common1 clk_in1 tailcap1 0 tail_switch count=4
* 2: cnode=0 switch=12
Xs2 a2 b2 common2 tailcap2 clk_in2 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt2 common2 clk_in2 tailcap2 0 tail_switch count=6
* 3: cnode=0 switch=16
Xs3 a3 b3 common3 tailcap3 clk_in3 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt3 common3 clk_in3 tailcap3 0 tail_switch count=8
* 4: cnode=25 switch=8
Xs4 a4 b4 common4 tailcap4 clk_in4 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt4 common4 clk_in4 tailcap4 0 tail_switch count=4
Xca4 a4 0 node_capacitor_25
Xcb4 b4 0 node_capacitor_25
* 5: cnode=25 switch=12
Xs5 a5 b5 common5 tailcap5 clk_in5 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt5 common5 clk_in5 tailcap5 0 tail_switch count=6
Xca5 a5 0 node_capacitor_25
Xcb5 b5 0 node_capacitor_25
* 6: cnode=25 switch=16
Xs6 a6 b6 common6 tailcap6 clk_in6 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt6 common6 clk_in6 tailcap6 0 tail_switch count=8
Xca6 a6 0 node_capacitor_25
Xcb6 b6 0 node_capacitor_25
* 7: cnode=50 switch=8
Xs7 a7 b7 common7 tailcap7 clk_in7 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt7 common7 clk_in7 tailcap7 0 tail_switch count=4
Xca7 a7 0 node_capacitor_50
Xcb7 b7 0 node_capacitor_50
* 8: cnode=50 switch=12
Xs8 a8 b8 common8 tailcap8 clk_in8 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt8 common8 clk_in8 tailcap8 0 tail_switch count=6
Xca8 a8 0 node_capacitor_50
Xcb8 b8 0 node_capacitor_50
* 9: cnode=50 switch=16
Xs9 a9 b9 common9 tailcap9 clk_in9 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt9 common9 clk_in9 tailcap9 0 tail_switch count=8
Xca9 a9 0 node_capacitor_50
Xcb9 b9 0 node_capacitor_50
* 10: cnode=100 switch=8
Xs10 a10 b10 common10 tailcap10 clk_in10 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt10 common10 clk_in10 tailcap10 0 tail_switch count=4
Xca10 a10 0 node_capacitor_100
Xcb10 b10 0 node_capacitor_100
* 11: cnode=100 switch=12
Xs11 a11 b11 common11 tailcap11 clk_in11 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt11 common11 clk_in11 tailcap11 0 tail_switch count=6
Xca11 a11 0 node_capacitor_100
Xcb11 b11 0 node_capacitor_100
* 12: cnode=100 switch=16
Xs12 a12 b12 common12 tailcap12 clk_in12 vdd vdd_load load clk clkb 0 vinp vinn vrefp vrefn stage
Xt12 common12 clk_in12 tailcap12 0 tail_switch count=8
Xca12 a12 0 node_capacitor_100
Xcb12 b12 0 node_capacitor_100

.control
set num_threads=1
set corner = tt
set temperature = 27
set fingers = 8
set length = 0.5
set width = 3
set switch_length = 0.25

* Stage grid lists
set instances = ( 1 2 3 4 5 6 7 8 9 10 11 12 )
set cnodes = ( 0 0 0 25 25 25 50 50 50 100 100 100 )
set switches = ( 8 12 16 8 12 16 8 12 16 8 12 16 )
set capacitors = ( 64 96 128 )

* Compares measured
* The edges are at 2 ns + k x 4 ns. Compares 9 and 10 are in steady state, the first with +dvin and the second with -dvin.
set last_edges = ( 34e-9 38e-9 )
let window_start = 34e-9
let window_stop = 42e-9
let cycles = 2
let compare = period/2

* Trajectory points for gamma, at the middle of each third of the first measured compare
let points = 3
let four_k = 4*1.380649e-23

* Gmin steps for the settled reset
let gmin_start = 1e-12
let gmin_steps = 8

* Per-instance storage, one slot per instance counted from 1
let size = 13
let bias_drain = vector(size*points)*0
let bias_source = vector(size*points)*0
let bias_weight = vector(size*points)*0
let common_previous = vector(size)*0
let largest = 0

foreach ctail $capacitors
  alterparam width = $width
  alterparam fingers = $fingers
  alterparam length = $length
  alterparam switch_length = $switch_length
  alterparam ctail = $ctail
  reset
  option temp=$temperature
  option gmin=1e-12
  let kelvin = $temperature + 273.15

  * Saved vectors
  save @m.xvtp.msky130_fd_pr__pfet_01v8_lvt[vth]
  foreach k $instances
    save a{$k} b{$k} common{$k} i(v.xs{$k}.vsupply) i(v.xs{$k}.vclock) i(v.xt{$k}.vsense)
    foreach device xm1 xm2 xm3 xm4
      save @m.xs{$k}.{$device}.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xs{$k}.{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
    end
  end

  * Ten cycles at 250 MHz
  * Gear integration, since trapezoidal ringing at this step counted up to
  * 37 % extra charge into clk. A run that stops short fails the job.
  option method=gear
  tran 20p 42n
  let reached = time[length(time)-1]
  if reached lt 41.9n
    echo "stage transient stopped at $&reached"
    quit 1
  end
  let vtp = abs(@m.xvtp.msky130_fd_pr__pfet_01v8_lvt[vth])
  let threshold = vdd - vtp[length(vtp)-1]

  foreach k $instances
    set label = "$corner stage w=$width,l=$length,fingers=$fingers,ctail=$ctail,cnode=$cnodes[$k],switch=$switches[$k],switch_l=$switch_length"

    * Both measured compares
    let t_fall_sum = 0
    let a_peak_sum = 0
    let i_tail_sum = 0
    let gm_id_sum = 0
    let c_node_sum = 0
    let common_edge_sum = 0
    let common_end_sum = 0
    let difference_first = 0
    let difference_second = 0
    let late_first = vector(6)*0
    let late_second = vector(6)*0
    let node_late = vector(6)*0
    let fell = 0
    let index = 0
    foreach start $last_edges
      let index = index + 1
      let edge_time = $start

      * Faster of a and b through vdd - vtp
      * Without a crossing inside the compare, the window runs to its end and the lower node counts as falling.
      let end_time = edge_time + compare
      let time_a = 1
      let time_b = 1
      meas tran time_a when v(a{$k})=threshold fall=1 from=$start
      meas tran time_b when v(b{$k})=threshold fall=1 from=$start
      meas tran end_a find v(a{$k}) at=$&end_time
      meas tran end_b find v(b{$k}) at=$&end_time
      let cross = time_a
      if time_b lt time_a
        let cross = time_b
      end
      if cross lt end_time
        let fell = fell + 1
        let a_first = time_a le time_b
      else
        let cross = end_time
        let a_first = end_a le end_b
      end
      if a_first
        let side_node = v(a{$k})
        let side_gm = @m.xs{$k}.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xs{$k}.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
        let side_id = @m.xs{$k}.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs{$k}.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
      else
        let side_node = v(b{$k})
        let side_gm = @m.xs{$k}.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xs{$k}.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
        let side_id = @m.xs{$k}.xm2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs{$k}.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
      end
      let t_fall = cross - edge_time
      let t_fall_sum = t_fall_sum + t_fall
      set cross_time = "$&cross"

      * Kick, tail current, gm/ID and node capacitance over the fall
      let tail = i(v.xt{$k}.vsense)
      meas tran a_peak max side_node from=$start to=$cross_time
      meas tran t_peak max_at side_node from=$start to=$cross_time
      meas tran a_cross find side_node at=$cross_time
      meas tran tail_charge integ tail from=$start to=$cross_time
      meas tran gm_integral integ side_gm from=$start to=$cross_time
      meas tran id_integral integ side_id from=$start to=$cross_time
      set peak_time = "$&t_peak"
      set fall_end = "$cross_time"
      * Where the kick leaves the node within 10 mV of vdd - vtp, the capacitance is taken over the whole compare.
      if a_peak - a_cross lt 0.01
        set fall_end = "$&end_time"
        meas tran a_cross find side_node at=$fall_end
      end
      meas tran fall_charge integ side_id from=$peak_time to=$fall_end
      let a_peak_sum = a_peak_sum + a_peak
      let i_tail_sum = i_tail_sum + tail_charge/t_fall
      let gm_id_sum = gm_id_sum + gm_integral/id_integral
      let c_node_sum = c_node_sum + fall_charge/(a_peak - a_cross)

      * Common source before the edge and at the end of the compare
      let before_edge = edge_time - edge
      meas tran common_edge find v(common{$k}) at=$&before_edge
      meas tran common_end find v(common{$k}) at=$&end_time
      let common_edge_sum = common_edge_sum + common_edge
      let common_end_sum = common_end_sum + common_end

      * Differential output at the fall
      let ab = v(a{$k}) - v(b{$k})
      meas tran difference find ab at=$cross_time
      if index eq 1
        let difference_first = difference
      else
        let difference_second = difference
      end

      * Difference and falling node at 0.1 ns to 0.6 ns after the fall
      let point = 0
      while point lt 6
        let late_time = cross + (point + 1)*0.1n
        if late_time gt end_time
          let late_time = end_time
        end
        meas tran late_difference find ab at=$&late_time
        meas tran late_node find side_node at=$&late_time
        if index eq 1
          let late_first[point] = late_difference
        else
          let late_second[point] = late_difference
        end
        let node_late[point] = node_late[point] + late_node/2
        let point = point + 1
      end

      * Trajectory points of the first compare for gamma
      if index eq 1
        let point = 0
        while point lt points
          let at = edge_time + (point + 0.5)*t_fall/points
          meas tran point_drain find side_node at=$&at
          meas tran point_source find v(common{$k}) at=$&at
          meas tran point_current find side_id at=$&at
          let slot = $k*points + point
          set slot_index = "$&slot"
          let const.bias_drain[$slot_index] = point_drain
          let const.bias_source[$slot_index] = point_source
          let const.bias_weight[$slot_index] = point_current
          let point = point + 1
        end
      end
    end

    * Charge per cycle from vdd and into clk
    let supply = i(v.xs{$k}.vsupply)
    let clock_in = (i(v.xs{$k}.vclock) + abs(i(v.xs{$k}.vclock)))/2
    meas tran supply_charge integ supply from=$&window_start to=$&window_stop
    meas tran clock_charge integ clock_in from=$&window_start to=$&window_stop

    let vtp_out = vtp[length(vtp)-1]
    let t_fall = t_fall_sum/2
    let a_peak = a_peak_sum/2
    let i_tail = i_tail_sum/2
    let gm_id = gm_id_sum/2
    let c_node = c_node_sum/2
    let common_edge = common_edge_sum/2
    let common_end = common_end_sum/2
    let gain = (difference_first - difference_second)/(2*dvin)
    let q_vdd = supply_charge/cycles
    let q_clk = clock_charge/cycles
    let fell = fell/2
    echo "row $label vtp $&vtp_out"
    echo "row $label t_fall $&t_fall"
    echo "row $label fell $&fell"
    echo "row $label a_peak $&a_peak"
    echo "row $label i_tail $&i_tail"
    echo "row $label gm_id $&gm_id"
    echo "row $label c_node $&c_node"
    echo "row $label gain $&gain"
    let point = 0
    while point lt 6
      let late_gain = (late_first[point] - late_second[point])/(2*dvin)
      let late_node_value = node_late[point]
      let after = (point + 1)*0.1
      echo "row $label,after=$&after gain_after $&late_gain"
      echo "row $label,after=$&after a_after $&late_node_value"
      let point = point + 1
    end
    echo "row $label common_edge $&common_edge"
    echo "row $label common_end $&common_end"
    echo "row $label q_vdd $&q_vdd"
    echo "row $label q_clk $&q_clk"
  end
  destroy all

  * Settled reset
  * Gmin falls a decade at a time until no common source moves by 1 mV.
  let gmin_value = gmin_start
  option gmin=$&gmin_value
  op
  foreach k $instances
    let const.common_previous[$k] = v(common{$k})
  end
  destroy all
  let step = 1
  while step le gmin_steps
    let gmin_value = gmin_value/10
    option gmin=$&gmin_value
    op
    let const.largest = 0
    foreach k $instances
      let change = abs(v(common{$k}) - const.common_previous[$k])
      if change gt const.largest
        let const.largest = change
      end
      let const.common_previous[$k] = v(common{$k})
    end
    destroy all
    if largest lt 1e-3
      break
    end
    let step = step + 1
  end
  if step gt gmin_steps
    echo "note $corner fingers=$fingers l=$length ctail=$ctail common source still moving at gmin $&gmin_value"
  end

  * First compare from the settled reset
  tran 20p 4.1n
  let reached = time[length(time)-1]
  if reached lt 4.09n
    echo "first compare transient stopped at $&reached"
    quit 1
  end
  let vtp = abs(@m.xvtp.msky130_fd_pr__pfet_01v8_lvt[vth])
  let threshold = vdd - vtp[length(vtp)-1]
  foreach k $instances
    set label = "$corner stage w=$width,l=$length,fingers=$fingers,ctail=$ctail,cnode=$cnodes[$k],switch=$switches[$k],switch_l=$switch_length"
    let first_edge = period/2
    let time_a = 1
    let time_b = 1
    meas tran time_a when v(a{$k})=threshold fall=1 from=$&first_edge
    meas tran time_b when v(b{$k})=threshold fall=1 from=$&first_edge
    let cross = time_a
    if time_b lt time_a
      let cross = time_b
    end
    let t_fall_idle = cross - first_edge
    let fell_idle = 1
    if t_fall_idle gt compare
      let t_fall_idle = compare
      let fell_idle = 0
    end
    let common_idle = common_previous[$k]
    echo "row $label common_idle $&common_idle"
    echo "row $label gmin_idle $&gmin_value"
    echo "row $label t_fall_idle $&t_fall_idle"
    echo "row $label fell_idle $&fell_idle"
  end
  destroy all

  * Current-weighted gamma along the trajectory
  * The save list would keep .noise from writing its spectrum, so it is cleared first.
  delete all
  option gmin=1e-12
  foreach k $instances
    set label = "$corner stage w=$width,l=$length,fingers=$fingers,ctail=$ctail,cnode=$cnodes[$k],switch=$switches[$k],switch_l=$switch_length"
    let weighted = 0
    let weights = 0
    let point = 0
    while point lt points
      let slot = $k*points + point
      set slot_index = "$&slot"
      let drain_v = bias_drain[$slot_index]
      let source_v = bias_source[$slot_index]
      alter vforced_drain = $&drain_v
      alter vforced_source = $&source_v
      noise v(sense) vforced_gate dec 2 1e7 1e9
      setplot previous
      let sid = vecmin(onoise_spectrum)^2
      let gm = @m.xforced.msky130_fd_pr__nfet_01v8_lvt[gm]
      let gamma = sid/(four_k*kelvin*gm)
      let const.weighted = const.weighted + gamma*const.bias_weight[$slot_index]
      let const.weights = const.weights + const.bias_weight[$slot_index]
      destroy all
      let point = point + 1
    end
    let gamma = weighted/weights
    echo "row $label gamma $&gamma"
  end
end
.endc

.end
