* latch_core (written by column)

.subckt nfet_01v8_lvt_w0p42_l0p15_f1 d g s b
XM0 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends nfet_01v8_lvt_w0p42_l0p15_f1

.subckt latch_core_ptap_ring vss
.ends latch_core_ptap_ring

.subckt pfet_01v8_lvt_w0p42_l0p35_f1 d g s b
XM0 d g s b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends pfet_01v8_lvt_w0p42_l0p35_f1

.subckt latch_core_ntap_ring vdd
.ends latch_core_ntap_ring

.subckt latch_core q qb tail vdd vss
Xn1 q qb tail vss nfet_01v8_lvt_w0p42_l0p15_f1
Xn2 qb q tail vss nfet_01v8_lvt_w0p42_l0p15_f1
Xpring vss latch_core_ptap_ring
Xp1 q qb vdd vdd pfet_01v8_lvt_w0p42_l0p35_f1
Xp2 qb q vdd vdd pfet_01v8_lvt_w0p42_l0p35_f1
Xnring vdd latch_core_ntap_ring
.ends latch_core
