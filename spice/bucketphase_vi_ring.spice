* bucketphase_vi_ring: V/I converter and quadrature ring

.subckt bucketphase_vi_ring vdd vss vin rail vlim bt0 bt1 bt2 bt3 bt4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27

* degeneration bank, R = Ru/(16 + enabled legs), leg k enabled when bt[k] is low
* one switch per leg, width in step with the leg, so switch resistance scales with R
xswf16 vdd vss ndf16 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ fixed legs, always on, keep the ratio
xsw4 vdd bt4 nd4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw3 vdd bt3 nd3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=10.5 ps=13
xsw2 vdd bt2 nd2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.3 ps=8.6
xsw1 vdd bt1 nd1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw0 vdd bt0 nd0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdf16 ndf16 src vss sky130_fd_pr__res_high_po_5p73 l=40.5 $ 16 fixed units, the kit's widths double in turn
xrd4 nd4 src vss sky130_fd_pr__res_high_po_5p73 l=40.5
xrd3 nd3 src vss sky130_fd_pr__res_high_po_2p85 l=40.5
xrd2 nd2 src vss sky130_fd_pr__res_high_po_1p41 l=40.5
xrd1 nd1 src vss sky130_fd_pr__res_high_po_0p69 l=40.5
xrd0 nd0 src vss sky130_fd_pr__res_high_po_0p35 l=40.5 $ one unit

* V/I transistor, bulk on its own source to avoid body effect
xvi rail vin src src sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ wide, so 1/gm is small beside the degeneration

* current limit at the ring's foot, outside the V/I's loop
* In normal operation it is in triode and only lifts the ring by its drop, which the V/I's
* drain absorbs. In overload it saturates and the V/I falls into triode.
xfoot foot vlim vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ wide, so its drop stays small at full scale

* ring, inverter j drives ph[j+16] from ph[j]
* four seven-stage rings: A on ph 0 mod 4, B on 3 mod 4, complements 14 apart
* PMOS bulk on vdd, so body effect raises their threshold and flattens the span over temperature
xp0 ph16 ph0 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6 $ 6.5/0.5 puts 130 MHz near 100 uA with the sampler load
xn0 ph16 ph0 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33 $ half the PMOS width balances the edges
xp1 ph17 ph1 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn1 ph17 ph1 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp2 ph18 ph2 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn2 ph18 ph2 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp3 ph19 ph3 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn3 ph19 ph3 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp4 ph20 ph4 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn4 ph20 ph4 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp5 ph21 ph5 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn5 ph21 ph5 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp6 ph22 ph6 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn6 ph22 ph6 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp7 ph23 ph7 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn7 ph23 ph7 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp8 ph24 ph8 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn8 ph24 ph8 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp9 ph25 ph9 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn9 ph25 ph9 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp10 ph26 ph10 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn10 ph26 ph10 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp11 ph27 ph11 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn11 ph27 ph11 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp12 ph0 ph12 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn12 ph0 ph12 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp13 ph1 ph13 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn13 ph1 ph13 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp14 ph2 ph14 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn14 ph2 ph14 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp15 ph3 ph15 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn15 ph3 ph15 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp16 ph4 ph16 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn16 ph4 ph16 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp17 ph5 ph17 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn17 ph5 ph17 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp18 ph6 ph18 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn18 ph6 ph18 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp19 ph7 ph19 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn19 ph7 ph19 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp20 ph8 ph20 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn20 ph8 ph20 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp21 ph9 ph21 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn21 ph9 ph21 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp22 ph10 ph22 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn22 ph10 ph22 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp23 ph11 ph23 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn23 ph11 ph23 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp24 ph12 ph24 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn24 ph12 ph24 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp25 ph13 ph25 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn25 ph13 ph25 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp26 ph14 ph26 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn26 ph14 ph26 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33
xp27 ph15 ph27 rail vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.95 as=1.89 pd=13.6 ps=13.6
xn27 ph15 ph27 foot vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.25 ad=1.38 as=1.35 pd=7.35 ps=7.33

* coupling ladder, each resistor joins neighbours in phase
* equal resistors on a closed loop lock the sub-rings 90 degrees apart by symmetry
xc0 ph0 ph1 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10k, well above the inverter output resistance
xc1 ph1 ph2 vss sky130_fd_pr__res_high_po_0p35 l=10
xc2 ph2 ph3 vss sky130_fd_pr__res_high_po_0p35 l=10
xc3 ph3 ph4 vss sky130_fd_pr__res_high_po_0p35 l=10
xc4 ph4 ph5 vss sky130_fd_pr__res_high_po_0p35 l=10
xc5 ph5 ph6 vss sky130_fd_pr__res_high_po_0p35 l=10
xc6 ph6 ph7 vss sky130_fd_pr__res_high_po_0p35 l=10
xc7 ph7 ph8 vss sky130_fd_pr__res_high_po_0p35 l=10
xc8 ph8 ph9 vss sky130_fd_pr__res_high_po_0p35 l=10
xc9 ph9 ph10 vss sky130_fd_pr__res_high_po_0p35 l=10
xc10 ph10 ph11 vss sky130_fd_pr__res_high_po_0p35 l=10
xc11 ph11 ph12 vss sky130_fd_pr__res_high_po_0p35 l=10
xc12 ph12 ph13 vss sky130_fd_pr__res_high_po_0p35 l=10
xc13 ph13 ph14 vss sky130_fd_pr__res_high_po_0p35 l=10
xc14 ph14 ph15 vss sky130_fd_pr__res_high_po_0p35 l=10
xc15 ph15 ph16 vss sky130_fd_pr__res_high_po_0p35 l=10
xc16 ph16 ph17 vss sky130_fd_pr__res_high_po_0p35 l=10
xc17 ph17 ph18 vss sky130_fd_pr__res_high_po_0p35 l=10
xc18 ph18 ph19 vss sky130_fd_pr__res_high_po_0p35 l=10
xc19 ph19 ph20 vss sky130_fd_pr__res_high_po_0p35 l=10
xc20 ph20 ph21 vss sky130_fd_pr__res_high_po_0p35 l=10
xc21 ph21 ph22 vss sky130_fd_pr__res_high_po_0p35 l=10
xc22 ph22 ph23 vss sky130_fd_pr__res_high_po_0p35 l=10
xc23 ph23 ph24 vss sky130_fd_pr__res_high_po_0p35 l=10
xc24 ph24 ph25 vss sky130_fd_pr__res_high_po_0p35 l=10
xc25 ph25 ph26 vss sky130_fd_pr__res_high_po_0p35 l=10
xc26 ph26 ph27 vss sky130_fd_pr__res_high_po_0p35 l=10
xc27 ph27 ph0 vss sky130_fd_pr__res_high_po_0p35 l=10

.ends bucketphase_vi_ring
