Device coefficients of nfet_01v8_lvt and pfet_01v8_lvt over the geometry grid

* Corner
* The Makefile rewrites the section here and the corner and temperature in the control block.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Biases in volts, magnitudes
.csparam vds=0.6 vdd=1.2

* Drain and source diffusion beyond the gate of a single finger, in um
* This is the end extension that the MOSFET array draws, so cdd and ioff carry the junction.
.param diffusion=0.285

* Probe of one geometry
* The ammeters give terminal currents and gate charge, and Hsense turns the drain current into a voltage for .noise.
* The stack is two equal devices in series with their gates at the source rail.
.subckt nfet_01v8_lvt gate drain w=1 l=0.15
Vsense drain d 0
Vgate gate g 0
Xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
+ ad={w*diffusion} as={w*diffusion} pd={2*(w+diffusion)} ps={2*(w+diffusion)}
Hsense sense 0 Vsense 1
Vstack drain stack_drain 0
Xupper stack_drain 0 stack_middle 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
+ ad={w*diffusion} as={w*diffusion} pd={2*(w+diffusion)} ps={2*(w+diffusion)}
Xlower stack_middle 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
+ ad={w*diffusion} as={w*diffusion} pd={2*(w+diffusion)} ps={2*(w+diffusion)}
.ends

* The pfet's source and body sit at 0 V, and its gate and drain are driven negative.
.subckt pfet_01v8_lvt gate drain w=1 l=0.35
Vsense drain d 0
Vgate gate g 0
Xm d g 0 0 sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
+ ad={w*diffusion} as={w*diffusion} pd={2*(w+diffusion)} ps={2*(w+diffusion)}
Hsense sense 0 Vsense 1
Vstack drain stack_drain 0
Xupper stack_drain 0 stack_middle 0 sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
+ ad={w*diffusion} as={w*diffusion} pd={2*(w+diffusion)} ps={2*(w+diffusion)}
Xlower stack_middle 0 0 0 sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
+ ad={w*diffusion} as={w*diffusion} pd={2*(w+diffusion)} ps={2*(w+diffusion)}
.ends

* Bias sources
Vgate_n gate_n 0 0
Vdrain_n drain_n 0 0
Vgate_p gate_p 0 0
Vdrain_p drain_p 0 0

* Geometry grid, in the order of the lists in the control block
Xg1 gate_n drain_n nfet_01v8_lvt w=0.42 l=0.15
Xg2 gate_n drain_n nfet_01v8_lvt w=0.42 l=0.25
Xg3 gate_n drain_n nfet_01v8_lvt w=0.42 l=0.5
Xg4 gate_n drain_n nfet_01v8_lvt w=0.42 l=1
Xg5 gate_n drain_n nfet_01v8_lvt w=1 l=0.15
Xg6 gate_n drain_n nfet_01v8_lvt w=1 l=0.25
Xg7 gate_n drain_n nfet_01v8_lvt w=1 l=0.5
Xg8 gate_n drain_n nfet_01v8_lvt w=1 l=1
Xg9 gate_n drain_n nfet_01v8_lvt w=2 l=0.15
Xg10 gate_n drain_n nfet_01v8_lvt w=2 l=0.25
Xg11 gate_n drain_n nfet_01v8_lvt w=2 l=0.5
Xg12 gate_n drain_n nfet_01v8_lvt w=2 l=1
Xg13 gate_n drain_n nfet_01v8_lvt w=4 l=0.15
Xg14 gate_n drain_n nfet_01v8_lvt w=4 l=0.25
Xg15 gate_n drain_n nfet_01v8_lvt w=4 l=0.5
Xg16 gate_n drain_n nfet_01v8_lvt w=4 l=1
Xg17 gate_n drain_n nfet_01v8_lvt w=8 l=0.15
Xg18 gate_n drain_n nfet_01v8_lvt w=8 l=0.25
Xg19 gate_n drain_n nfet_01v8_lvt w=8 l=0.5
Xg20 gate_n drain_n nfet_01v8_lvt w=8 l=1
Xg21 gate_p drain_p pfet_01v8_lvt w=0.42 l=0.35
Xg22 gate_p drain_p pfet_01v8_lvt w=0.42 l=0.5
Xg23 gate_p drain_p pfet_01v8_lvt w=0.42 l=1
Xg24 gate_p drain_p pfet_01v8_lvt w=1 l=0.35
Xg25 gate_p drain_p pfet_01v8_lvt w=1 l=0.5
Xg26 gate_p drain_p pfet_01v8_lvt w=1 l=1
Xg27 gate_p drain_p pfet_01v8_lvt w=2 l=0.35
Xg28 gate_p drain_p pfet_01v8_lvt w=2 l=0.5
Xg29 gate_p drain_p pfet_01v8_lvt w=2 l=1
Xg30 gate_p drain_p pfet_01v8_lvt w=4 l=0.35
Xg31 gate_p drain_p pfet_01v8_lvt w=4 l=0.5
Xg32 gate_p drain_p pfet_01v8_lvt w=4 l=1
Xg33 gate_n drain_n nfet_01v8_lvt w=0.42 l=0.35
Xg34 gate_n drain_n nfet_01v8_lvt w=1 l=0.35
Xg35 gate_n drain_n nfet_01v8_lvt w=2 l=0.35
Xg36 gate_n drain_n nfet_01v8_lvt w=4 l=0.35
Xg37 gate_n drain_n nfet_01v8_lvt w=8 l=0.35

.control
set num_threads=1
set corner = tt
set temperature = 27
option temp=$temperature

* Geometry lists
set geometries = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 )
set polarities = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 1 1 1 1 1 )
set widths = ( 0.42 0.42 0.42 0.42 1 1 1 1 2 2 2 2 4 4 4 4 8 8 8 8 0.42 0.42 0.42 1 1 1 2 2 2 4 4 4 0.42 1 2 4 8 )
set lengths = ( 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.35 0.5 1 0.35 0.5 1 0.35 0.5 1 0.35 0.5 1 0.35 0.35 0.35 0.35 0.35 )
set gate_sweep = ( 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.90 1.00 1.10 1.20 )

* Small-signal frequencies
* Gate and drain capacitance come from the imaginary part of the terminal current at 1 MHz.
* White drain noise is the lowest density from 10 MHz to 1 GHz, two points a decade.
* Flicker noise of the short pfets is still 2 % to 6 % of the density at 100 MHz at vgs = 0.8 V, while in weak inversion the body network's noise couples in above a few hundred MHz.
* The minimum lands at 1 GHz in strong inversion and at 10 MHz to 100 MHz in weak inversion.
set ac_frequency = 1e6
let omega = 2*pi*$ac_frequency
let four_kt = 4*1.380649e-23*($temperature + 273.15)

foreach k $geometries
  set w = $widths[$k]
  set l = $lengths[$k]
  let polarity = $polarities[$k]
  if polarity gt 0
    set side = n
  else
    set side = p
  end
  set part = {$side}fet_01v8_lvt
  set device = @m.xg{$k}.xm.msky130_fd_pr__{$part}
  set gate_source = vgate_{$side}
  set drain_source = vdrain_{$side}
  set label = "$corner $part w=$w,l=$l"

  * Gate sweep at vds = 0.6 V
  * The model reports the pfet's threshold as a magnitude already, and at ff_hot it can be negative, so vth keeps its sign.
  foreach vgs $gate_sweep
    let gate_v = polarity*$vgs
    let drain_v = polarity*vds
    alter $gate_source = $&gate_v
    alter $drain_source = $&drain_v
    alter $gate_source acmag=1
    ac lin 1 $ac_frequency $ac_frequency
    let cgg = imag(i(v.xg{$k}.vgate))/omega
    set bias = "vgs=$vgs,vds=0.6"
    echo "row $label,$bias cgg $&cgg"
    alter $gate_source acmag=0

    * The operating point stays in the circuit through .noise.
    noise v(xg{$k}.sense) $gate_source dec 2 1e7 1e9
    setplot previous
    let id = abs({$device}[id])
    let gm = abs({$device}[gm])
    let gds = abs({$device}[gds])
    let vth = {$device}[vth]
    let sid = vecmin(onoise_spectrum)^2
    let gamma = sid/(four_kt*gm)
    echo "row $label,$bias id $&id"
    echo "row $label,$bias gm $&gm"
    echo "row $label,$bias gds $&gds"
    echo "row $label,$bias sid $&sid"
    echo "row $label,$bias gamma $&gamma"
    let threshold_bias = abs($vgs - 0.6) lt 1e-3
    if threshold_bias
      echo "row $label,vgs=0.6,vds=0.6 vth $&vth"
    end
    destroy all
  end

  * Drain capacitance of an off switch
  alter $gate_source = 0
  alter $drain_source = $&drain_v
  alter $drain_source acmag=1
  ac lin 1 $ac_frequency $ac_frequency
  let cdd = imag(i(v.xg{$k}.vsense))/omega
  echo "row $label,vgs=0,vds=0.6 cdd $&cdd"
  alter $drain_source acmag=0
  destroy all

  * Gate capacitance, inverted and at rest
  alter $gate_source acmag=1
  alter $drain_source = 0
  let gate_v = polarity*vdd
  alter $gate_source = $&gate_v
  ac lin 1 $ac_frequency $ac_frequency
  let cgg = imag(i(v.xg{$k}.vgate))/omega
  echo "row $label,vgs=1.2,vds=0 cgg $&cgg"
  destroy all
  alter $gate_source = 0
  ac lin 1 $ac_frequency $ac_frequency
  let cgg = imag(i(v.xg{$k}.vgate))/omega
  echo "row $label,vgs=0,vds=0 cgg $&cgg"
  alter $gate_source acmag=0
  destroy all

  * Off current, single and stacked
  let drain_v = polarity*vdd
  alter $drain_source = $&drain_v
  op
  let single = abs(i(v.xg{$k}.vsense))
  let stacked = abs(i(v.xg{$k}.vstack))
  echo "row $label,vgs=0,vds=1.2 ioff $&single"
  echo "row $label,vgs=0,vds=1.2,stack=2 ioff $&stacked"
  destroy all

  * On current
  alter $gate_source = $&drain_v
  op
  let on = abs(i(v.xg{$k}.vsense))
  echo "row $label,vgs=1.2,vds=1.2 ion $&on"
  destroy all

  alter $gate_source = 0
  alter $drain_source = 0
end
.endc

.end
