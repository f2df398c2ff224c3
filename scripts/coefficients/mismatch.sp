Threshold and current mismatch of nfet_01v8_lvt and pfet_01v8_lvt pairs over the geometry grid

* Corner with mismatch
* The Makefile rewrites the section here and the corner and temperature in the control block.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

* Samples, one fixed seed each, seeds 1 to samples
.csparam samples=100

* Biases in volts, magnitudes
.csparam vds=0.6 vgs_threshold=0.6 vgs_current=0.5

* Pair of equal devices
.subckt nfet_01v8_lvt_pair gate drain w=1 l=0.15
Xa drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
Xb drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
.ends

.subckt pfet_01v8_lvt_pair gate drain w=1 l=0.35
Xa drain gate 0 0 sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
Xb drain gate 0 0 sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
.ends

* Bias sources
* The pfet's source and body sit at 0 V, and its gate and drain are driven negative.
Vgate_n gate_n 0 0
Vdrain_n drain_n 0 0
Vgate_p gate_p 0 0
Vdrain_p drain_p 0 0

* Geometry grid, in the order of the lists in the control block
Xg1 gate_n drain_n nfet_01v8_lvt_pair w=0.42 l=0.15
Xg2 gate_n drain_n nfet_01v8_lvt_pair w=0.42 l=0.25
Xg3 gate_n drain_n nfet_01v8_lvt_pair w=0.42 l=0.5
Xg4 gate_n drain_n nfet_01v8_lvt_pair w=0.42 l=1
Xg5 gate_n drain_n nfet_01v8_lvt_pair w=1 l=0.15
Xg6 gate_n drain_n nfet_01v8_lvt_pair w=1 l=0.25
Xg7 gate_n drain_n nfet_01v8_lvt_pair w=1 l=0.5
Xg8 gate_n drain_n nfet_01v8_lvt_pair w=1 l=1
Xg9 gate_n drain_n nfet_01v8_lvt_pair w=2 l=0.15
Xg10 gate_n drain_n nfet_01v8_lvt_pair w=2 l=0.25
Xg11 gate_n drain_n nfet_01v8_lvt_pair w=2 l=0.5
Xg12 gate_n drain_n nfet_01v8_lvt_pair w=2 l=1
Xg13 gate_n drain_n nfet_01v8_lvt_pair w=4 l=0.15
Xg14 gate_n drain_n nfet_01v8_lvt_pair w=4 l=0.25
Xg15 gate_n drain_n nfet_01v8_lvt_pair w=4 l=0.5
Xg16 gate_n drain_n nfet_01v8_lvt_pair w=4 l=1
Xg17 gate_n drain_n nfet_01v8_lvt_pair w=8 l=0.15
Xg18 gate_n drain_n nfet_01v8_lvt_pair w=8 l=0.25
Xg19 gate_n drain_n nfet_01v8_lvt_pair w=8 l=0.5
Xg20 gate_n drain_n nfet_01v8_lvt_pair w=8 l=1
Xg21 gate_p drain_p pfet_01v8_lvt_pair w=0.42 l=0.35
Xg22 gate_p drain_p pfet_01v8_lvt_pair w=0.42 l=0.5
Xg23 gate_p drain_p pfet_01v8_lvt_pair w=0.42 l=1
Xg24 gate_p drain_p pfet_01v8_lvt_pair w=1 l=0.35
Xg25 gate_p drain_p pfet_01v8_lvt_pair w=1 l=0.5
Xg26 gate_p drain_p pfet_01v8_lvt_pair w=1 l=1
Xg27 gate_p drain_p pfet_01v8_lvt_pair w=2 l=0.35
Xg28 gate_p drain_p pfet_01v8_lvt_pair w=2 l=0.5
Xg29 gate_p drain_p pfet_01v8_lvt_pair w=2 l=1
Xg30 gate_p drain_p pfet_01v8_lvt_pair w=4 l=0.35
Xg31 gate_p drain_p pfet_01v8_lvt_pair w=4 l=0.5
Xg32 gate_p drain_p pfet_01v8_lvt_pair w=4 l=1
Xg33 gate_n drain_n nfet_01v8_lvt_pair w=0.42 l=0.35
Xg34 gate_n drain_n nfet_01v8_lvt_pair w=1 l=0.35
Xg35 gate_n drain_n nfet_01v8_lvt_pair w=2 l=0.35
Xg36 gate_n drain_n nfet_01v8_lvt_pair w=4 l=0.35
Xg37 gate_n drain_n nfet_01v8_lvt_pair w=8 l=0.35

.control
set num_threads=1
set corner = tt
set temperature = 27

* Geometry lists
set geometries = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 )
set polarities = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 1 1 1 1 1 )
set widths = ( 0.42 0.42 0.42 0.42 1 1 1 1 2 2 2 2 4 4 4 4 8 8 8 8 0.42 0.42 0.42 1 1 1 2 2 2 4 4 4 0.42 1 2 4 8 )
set lengths = ( 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.15 0.25 0.5 1 0.35 0.5 1 0.35 0.5 1 0.35 0.5 1 0.35 0.5 1 0.35 0.35 0.35 0.35 0.35 )

* Sums over the samples, one slot per geometry counted from 1
let count = 38
let dvth_sum = vector(count)*0
let dvth_squares = vector(count)*0
let did_sum = vector(count)*0
let did_squares = vector(count)*0

let seed = 1
while seed le samples
  * A reset parses the netlist again and draws new mismatch from the seed.
  setseed $&seed
  reset
  option temp=$temperature
  let drain_v = vds
  alter vdrain_n = $&drain_v
  let drain_v = -vds
  alter vdrain_p = $&drain_v

  * Threshold difference
  let gate_v = vgs_threshold
  alter vgate_n = $&gate_v
  let gate_v = -vgs_threshold
  alter vgate_p = $&gate_v
  op
  foreach k $geometries
    let polarity = $polarities[$k]
    if polarity gt 0
      set part = nfet_01v8_lvt
    else
      set part = pfet_01v8_lvt
    end
    let difference = @m.xg{$k}.xa.msky130_fd_pr__{$part}[vth] - @m.xg{$k}.xb.msky130_fd_pr__{$part}[vth]
    let const.dvth_sum[$k] = const.dvth_sum[$k] + difference
    let const.dvth_squares[$k] = const.dvth_squares[$k] + difference^2
  end
  destroy all

  * Relative current difference
  let gate_v = vgs_current
  alter vgate_n = $&gate_v
  let gate_v = -vgs_current
  alter vgate_p = $&gate_v
  op
  foreach k $geometries
    let polarity = $polarities[$k]
    if polarity gt 0
      set part = nfet_01v8_lvt
    else
      set part = pfet_01v8_lvt
    end
    let current_a = abs(@m.xg{$k}.xa.msky130_fd_pr__{$part}[id])
    let current_b = abs(@m.xg{$k}.xb.msky130_fd_pr__{$part}[id])
    let difference = 2*(current_a - current_b)/(current_a + current_b)
    let const.did_sum[$k] = const.did_sum[$k] + difference
    let const.did_squares[$k] = const.did_squares[$k] + difference^2
  end
  destroy all
  let seed = seed + 1
end

* Sigma about the mean of the samples
foreach k $geometries
  let polarity = $polarities[$k]
  if polarity gt 0
    set part = nfet_01v8_lvt
  else
    set part = pfet_01v8_lvt
  end
  set label = "$corner $part w=$widths[$k],l=$lengths[$k]"
  let sigma_dvth = sqrt((dvth_squares[$k] - dvth_sum[$k]^2/samples)/(samples - 1))
  let sigma_did = sqrt((did_squares[$k] - did_sum[$k]^2/samples)/(samples - 1))
  set counted = "samples=$&samples"
  echo "row $label,vgs=0.6,vds=0.6,$counted sigma_dvth $&sigma_dvth"
  echo "row $label,vgs=0.5,vds=0.6,$counted sigma_did $&sigma_did"
end
.endc

.end
