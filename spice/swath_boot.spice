* SWATH bootstrap driver, one side
.subckt swath_boot vin gate bottom track track_b hold hold_b vdd vss

* flying capacitor
* Cb sets k = Cb/(Cb+Ctop), 0.78 to 0.88 over the corners. Raised for VGS at ss_cold with low
* capacitors; k*vdd plus the ff_hot step lag is then 1.69 V with high capacitors, against 1.90 V.
XCb top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* latch on the plates of Cb (latch high = switch off)
XMlp latch fast top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long, so that the track_b kick wins over it at the falling edge
XMln latch fast bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfp fast latch top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* low VT and strong, so that the latch trips low and the kick wins with 1.25 V between the plates at ss_cold
* (VT 0.70 V against 0.82 V for nfet_01v8 at ss_cold, tables/gm_id.md)
XMfn fast latch bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set at track start, cascoded because the latch reaches the top plate while track is low
XMoncas latch vdd latch_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMon latch_mid track bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset at the falling edge by opposite kicks from track_b and track
* Both plates float at the falling edge, so the latch is tipped through capacitors, which put no boosted voltage across a gate. Equal and opposite kicks inject no net charge into the floating plates, which would otherwise lift the bottom plate and the gate while the switch opens.
XCoff latch track_b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCon fast track sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* bottom plate to vss, so the gate charge dumped into it at turn-off lifts it less
XCbg bottom vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Gate to bottom plate, so that the falling latch cannot kick the gate below vss at track start. It holds k*VDD in track whatever the input, so it costs boost but no linearity.
XCgb gate bottom sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* gate driver
* The rise is slowed by a long PMOS in series, gated from the bottom plate, so that its gate area does not load the latch. The fall to the bottom plate is direct.
XMtop drive latch top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMres gate bottom drive top sky130_fd_pr__pfet_01v8 w=0.42 l=2.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
* small, because its channel charge kicks the gate below vss when it turns off at track start
XMgb gate latch bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input to bottom plate in track
* Gated from the fast latch node, so that it opens at the start of the turn-off kick, before the switch gate falls. The charge the kick puts on the plates then cannot reach the input while the switch still conducts. Weak for the same reason.
XMinp vin fast bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge in hold
* The series device on hold_b keeps the top plate from being pulled up to vdd in the non-overlap, which would lift the floating bottom plate and the gate above the held sample.
* XMpre is gated from the fast latch node, not from the slow switch gate, so that it turns off as soon as the top plate starts to rise.
XMpre top fast precharge top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* small, because its kick lifts the floating top plate above vdd when hold_b rises; Cb has 300 ns to charge
XMpreh precharge hold_b vdd precharge sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slow, because the plates fall with it and kick track and track_b through XCon and XCoff
XMbot bottom hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch held off through hold, cascoded against the boosted fast node
XMfcas fast vdd fast_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfoff fast_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire and plate loads
Cw_top top vss 3f
Cw_gate gate vss 2f
Cw_bottom bottom vss 3f
Cw_latch latch vss 1f
Cw_fast fast vss 1f
Cw_drive drive vss 0.5f
Cw_latch_mid latch_mid vss 0.5f
.ends swath_boot
