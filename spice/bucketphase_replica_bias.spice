* bucketphase_replica_bias: reference, replica and offset trim DAC

.subckt bucketphase_replica_bias vdd vss vcm vlim rail_p rail_n bt0 bt1 bt2 bt3 bt4
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7

* reference, I = Vgs/Rref, nearly independent of the supply
* two stacked diodes less the follower's Vgs leave one Vgs across Rref
* lvt devices keep the stack low enough for its feed resistor at 1.71 V
xrb vdd nsa vss sky130_fd_pr__res_high_po_0p35 l=54 $ 5 to 8 uA into the stack
xda nsa nsa nsb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb nsb nsb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfol nfd nsa nx vss sky130_fd_pr__nfet_01v8_lvt w=44 l=1 nf=8 ad=5.8 as=6.7 pd=49.6 ps=58.2 $ the stack's current density, so its Vgs cancels one diode's
xm4 nfd nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=10.4 as=11.6 pd=90.4 ps=101 $ lvt, to leave the follower in saturation at 1.71 V
xm5 nref nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=10.4 as=11.6 pd=90.4 ps=101

* Rref bank from nx, switches at ground, leg k enabled when bt[k] is low
xbi0 btb0 bt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn0 btb0 bt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi1 btb1 bt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn1 btb1 bt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi2 btb2 bt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn2 btb2 bt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi3 btb3 bt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn3 btb3 bt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi4 btb4 bt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn4 btb4 bt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrff16 nx nff16 vss sky130_fd_pr__res_high_po_5p73 l=165 $ Rref near 4.9k at the typical code, same bank as the degenerations
xrf4 nx nf4 vss sky130_fd_pr__res_high_po_5p73 l=165
xrf3 nx nf3 vss sky130_fd_pr__res_high_po_2p85 l=165
xrf2 nx nf2 vss sky130_fd_pr__res_high_po_1p41 l=165
xrf1 nx nf1 vss sky130_fd_pr__res_high_po_0p69 l=165
xrf0 nx nf0 vss sky130_fd_pr__res_high_po_0p35 l=165
xsff16 nff16 vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=10.5 ps=13 $ switch widths in step with the legs
xsf4 nf4 btb4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=10.5 ps=13
xsf3 nf3 btb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.3 ps=8.6
xsf2 nf2 btb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsf1 nf1 btb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf0 nf0 btb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=11.2 ps=16.6 $ mirror input for the replica, the limit and the DAC

* replica, half the V/I width on twice its degeneration
xlimrep toprep vlim vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32 ad=20.8 as=21.5 pd=180.8 ps=187 $ half of xlim at half the current, so vcm sees its drop
xnrep vcm nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ half the reference
xsrf16 toprep vss nrf16 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.4 as=2.8 pd=20.8 ps=24.2
xsr4 toprep bt4 nr4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.4 as=2.8 pd=20.8 ps=24.2
xsr3 toprep bt3 nr3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=10.5 ps=13
xsr2 toprep bt2 nr2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.3 ps=8.6
xsr1 toprep bt1 nr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr0 toprep bt0 nr0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrf16 nrf16 srep vss sky130_fd_pr__res_high_po_5p73 l=35.8 $ twice the V/I degeneration length
xrr4 nr4 srep vss sky130_fd_pr__res_high_po_5p73 l=35.8
xrr3 nr3 srep vss sky130_fd_pr__res_high_po_2p85 l=35.8
xrr2 nr2 srep vss sky130_fd_pr__res_high_po_1p41 l=35.8
xrr1 nr1 srep vss sky130_fd_pr__res_high_po_0p69 l=35.8
xrr0 nr0 srep vss sky130_fd_pr__res_high_po_0p35 l=35.8
xrep vcm vcm srep srep sky130_fd_pr__pfet_01v8 w=25 l=0.35 nf=5 ad=4.35 as=4.35 pd=20.7 ps=20.7 $ gate sets vcm, V/I carries twice this

* trim DAC bias, unit about 1/1300 of the reference
xnda pda nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/20 of the reference
xpda pda pda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units of 8 LSB
xpdc ndc pda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit feeds the fine diode
xndc ndc ndc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndb pdb ndc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb pdb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units of 1 LSB

* trim DAC cells, cell k steers 2^k units to rail_n when tr[k] is high
xpc0 nc0 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ binary weight by unit count
xpp0 rail_p tr0 nc0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn0 rail_n trb0 nc0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip0 trb0 tr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin0 trb0 tr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc1 nc1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp1 rail_p tr1 nc1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn1 rail_n trb1 nc1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip1 trb1 tr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1 trb1 tr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2 nc2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp2 rail_p tr2 nc2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn2 rail_n trb2 nc2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 trb2 tr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2 trb2 tr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc3 nc3 pda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp3 rail_p tr3 nc3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn3 rail_n trb3 nc3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip3 trb3 tr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin3 trb3 tr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc4 nc4 pda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp4 rail_p tr4 nc4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn4 rail_n trb4 nc4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip4 trb4 tr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4 trb4 tr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc5 nc5 pda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp5 rail_p tr5 nc5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn5 rail_n trb5 nc5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip5 trb5 tr5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin5 trb5 tr5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc6 nc6 pda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp6 rail_p tr6 nc6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn6 rail_n trb6 nc6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip6 trb6 tr6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin6 trb6 tr6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc7 nc7 pda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp7 rail_p tr7 nc7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn7 rail_n trb7 nc7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip7 trb7 tr7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin7 trb7 tr7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current limit bias, xlim saturates near 2.3 times the reference
xnlim vlim nref vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=1 ad=1.65 as=1.65 pd=12 ps=12 $ 0.57 of the reference
xplim vlim vlim vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=10.4 as=11.6 pd=90.4 ps=101 $ a quarter of xlim

* wire loads
cwvcm vcm vss 10f $ vcm to the pins and both V/I gates' routing
cwrp rail_p vss 20f $ DAC to ring P, about 100 um
cwrn rail_n vss 20f $ DAC to ring N, about 100 um
cwref nref vss 5f
cwnx nx vss 5f
.ends bucketphase_replica_bias
