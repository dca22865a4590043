* bucketphase_replica_bias: reference, replica and offset trim DAC

.subckt bucketphase_replica_bias vdd vss vcm vlim rail_p rail_n bt0 bt1 bt2 bt3 bt4
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7

* reference, I = Vgs/Rref
* Two stacked diodes less the follower's Vgs leave one Vgs across Rref. The stack is fed from
* the reference's own mirror, so neither current follows the supply.
xda nsa nsa nsb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb nsb nsb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfol nc nsa nx vss sky130_fd_pr__nfet_01v8_lvt w=44 l=1 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ the stack's current density, so its Vgs cancels one diode's
xcas nfd nsa nc vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.5 nf=8 ad=5.8 as=6.7 pd=49.6 ps=58.2 $ holds the follower's drain off the supply

* mirrors of the reference
* Long and wide: the length holds the copies over the supply range, and the width keeps their
* overdrive near 0.2 V, which the stack's feed needs at 1.71 V.
xm4 nfd nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=49.3 pd=343 ps=364
xm5 nref nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=49.3 pd=343 ps=364
xm6 nsa nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ the stack's feed, 1/32 of the reference

* start-up, off once the stack conducts
* A weak pull-up holds nsu high while nsa is low, and xsu3 then pulls the mirrors on.
xsu2 nsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 uA, while nsa holds nsu low
xsu1 nsu nsa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 nfd nsu vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16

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
xrff16 nx nff16 vss sky130_fd_pr__res_high_po_5p73 l=125 $ Rref near 3.6k at the typical code, same bank as the degenerations
xrf4 nx nf4 vss sky130_fd_pr__res_high_po_5p73 l=125
xrf3 nx nf3 vss sky130_fd_pr__res_high_po_2p85 l=125
xrf2 nx nf2 vss sky130_fd_pr__res_high_po_1p41 l=125
xrf1 nx nf1 vss sky130_fd_pr__res_high_po_0p69 l=125
xrf0 nx nf0 vss sky130_fd_pr__res_high_po_0p35 l=125
xsff16 nff16 vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=10.5 ps=13 $ switch widths in step with the legs
xsf4 nf4 btb4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=10.5 ps=13
xsf3 nf3 btb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.3 ps=8.6
xsf2 nf2 btb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsf1 nf1 btb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf0 nf0 btb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=43 ps=55 $ mirror input for the replica and the DAC, long to hold the copies over the supply range

* replica, half the V/I width on twice its degeneration
* The cascode holds the replica's drain at a level set from the reference, so it does not follow
* the supply, as the V/I's drain on the ring's rail does not.
xnrep vcm nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=22.6 ps=45.2 $ half the reference
xrepc vcm nsb drep drep sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=10.15 pd=65.8 ps=76.7 $ drain one Vsg above the stack's lower diode, about 1.15 V at tt
xsrf16 vdd vss nrf16 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.4 as=2.8 pd=20.8 ps=24.2
xsr4 vdd bt4 nr4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.4 as=2.8 pd=20.8 ps=24.2
xsr3 vdd bt3 nr3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=10.5 ps=13
xsr2 vdd bt2 nr2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.3 ps=8.6
xsr1 vdd bt1 nr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr0 vdd bt0 nr0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrf16 nrf16 srep vss sky130_fd_pr__res_high_po_5p73 l=81 $ twice the V/I degeneration length
xrr4 nr4 srep vss sky130_fd_pr__res_high_po_5p73 l=81
xrr3 nr3 srep vss sky130_fd_pr__res_high_po_2p85 l=81
xrr2 nr2 srep vss sky130_fd_pr__res_high_po_1p41 l=81
xrr1 nr1 srep vss sky130_fd_pr__res_high_po_0p69 l=81
xrr0 nr0 srep vss sky130_fd_pr__res_high_po_0p35 l=81
xrep drep vcm srep srep sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ gate sets vcm, V/I carries twice this

* trim DAC bias, unit about 1/1300 of the reference
xnda pda nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/20 of the reference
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

* current limit bias, the foot saturates near 2.3 times the reference
xpla vlim nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=5.8 as=11.6 pd=42.3 ps=84.6 $ an eighth of the reference
xnlim vlim vlim vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ the foot's length, so its copy matches the foot

* wire loads
cwvcm vcm vss 10f $ vcm to the pins and both V/I gates' routing
cwrp rail_p vss 20f $ DAC to ring P, about 100 um
cwrn rail_n vss 20f $ DAC to ring N, about 100 um
cwref nref vss 5f
cwnx nx vss 5f
.ends bucketphase_replica_bias
