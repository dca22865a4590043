Bucketphase reference run: a ring of 31 inverters at the typical corner

* kit models at tt, as signoff's header includes them, without mismatch
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/models_global.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include ${pdk_root}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include ${pdk_root}/sky130A/libs.tech/combined/corners/tt.spice
.include ${pdk_root}/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include ${pdk_root}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include ${pdk_root}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

* inverter with junction areas and a wire load
.subckt reference_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire y vss 2f
.ends reference_inverter

vsup vdd 0 1.8

* ring
x0 n0 n1 vdd 0 reference_inverter
x1 n1 n2 vdd 0 reference_inverter
x2 n2 n3 vdd 0 reference_inverter
x3 n3 n4 vdd 0 reference_inverter
x4 n4 n5 vdd 0 reference_inverter
x5 n5 n6 vdd 0 reference_inverter
x6 n6 n7 vdd 0 reference_inverter
x7 n7 n8 vdd 0 reference_inverter
x8 n8 n9 vdd 0 reference_inverter
x9 n9 n10 vdd 0 reference_inverter
x10 n10 n11 vdd 0 reference_inverter
x11 n11 n12 vdd 0 reference_inverter
x12 n12 n13 vdd 0 reference_inverter
x13 n13 n14 vdd 0 reference_inverter
x14 n14 n15 vdd 0 reference_inverter
x15 n15 n16 vdd 0 reference_inverter
x16 n16 n17 vdd 0 reference_inverter
x17 n17 n18 vdd 0 reference_inverter
x18 n18 n19 vdd 0 reference_inverter
x19 n19 n20 vdd 0 reference_inverter
x20 n20 n21 vdd 0 reference_inverter
x21 n21 n22 vdd 0 reference_inverter
x22 n22 n23 vdd 0 reference_inverter
x23 n23 n24 vdd 0 reference_inverter
x24 n24 n25 vdd 0 reference_inverter
x25 n25 n26 vdd 0 reference_inverter
x26 n26 n27 vdd 0 reference_inverter
x27 n27 n28 vdd 0 reference_inverter
x28 n28 n29 vdd 0 reference_inverter
x29 n29 n30 vdd 0 reference_inverter
x30 n30 n0 vdd 0 reference_inverter

.ic v(n0)=0

.control
tran 10p 400n
meas tran tfirst when v(n0)=0.9 rise=5
meas tran tlast when v(n0)=0.9 rise=15
let f_ring = 10/(tlast - tfirst)
echo "bp: f_ring = $&f_ring"
.endc
.end
