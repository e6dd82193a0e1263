* SWATH bootstrap driver, one side
.subckt swath_boot vin gate bottom top latch track track_b hold hold_b vdd vss

* flying capacitor
* Cb sets k = Cb/(Cb+Ctop), which must stay at or below 0.88 for the step lag at 1.95 V. The drawn
* core adds about 30 fF on the top plate and the fast node, which lowers k most with low capacitors.
XCb top bottom sky130_fd_pr__cap_mim_m3_1 w=18 l=14 $ SFDR at ss_cold with low capacitors, drawn

* latch on the plates of Cb (latch high = switch off)
XMlp latch fast top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finishes the flip; at 2 um its fight with the set device at track start drained Cb (k 0.65 at ff_hot)
XMln latch fast bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds latch on the bottom plate against XCup at track start and on input steps
XMfp fast latch top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the kick wins and fast moves kick little in track
XMfn fast latch bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT, regenerates on 1.25 V between the plates at ss_cold

* turn-off kicks
* track_b sees inverter gates only here. At the sampling edge kick falls and pulls fast down,
* which opens XMinp, and kick_up rises one stage later and lifts latch most of the way to the top
* plate, so the latch starts beyond its trip point at every corner instead of regenerating from
* near it. The two kicks put opposite charge on the floating plates. At track start kick rises
* with the set pulse, slower because of XCdn, and carries fast up towards the top plate, so XMlp
* stops draining Cb into the set device.
XMkick_n kick track_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds kick within 30 mV of vss as fast regenerates through XCdn
XMkick_p kick track_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, holds kick at vdd while fast follows the rising plates
XCdn fast kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* kick_up is pulled down by set_delay, not by kick, so it falls only as set_delay rises, well
* after the set pulse has reset the latch. Pulled down with kick, it pushed latch below the
* rising bottom plate and put 1.98 to 2.00 V across XMlp at ff_hot with high capacitors.
XMkup_n kick_up set_delay vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ holds kick_up within 30 mV of vss as latch follows a full-scale step
XMkup_p kick_up kick vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds kick_up at vdd as latch regenerates at ff, 1.95 V, -40 C
XCup latch kick_up sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ lifts latch by about 0.75 VDD, which reaches the top plate at ss_cold with low capacitors

* set pulse
* set = NOR(track_b, set_delay) is high from the track_b falling edge until set_delay has risen
* through a starved switch, and is low for the rest of track. The slow input is on the outer
* PMOS, so that the stack node is never left floating at vdd when track_b rises.
XMdelay_starve delay_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse length, about 19 ns at tt, drawn
XMdelay_p set_delay track_b delay_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCdelay_mid delay_mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMdelay_n set_delay track_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCdelay set_delay vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ against the 1.4 fF drawn from track_b, which lifts set_delay past vdd as track_b rises
XMset_pa set_stack set_delay vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMset_pb set track_b set_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMset_na set track_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMset_nb set set_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch set, cascoded because the latch reaches the top plate in hold
XMoncas latch vdd latch_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wins over XMlp at sf, 1.5 V
XMon latch_mid set bottom vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bottom plate to vss, so the gate charge dumped into it at turn-off lifts it less
XCbg bottom vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* gate to bottom plate, so the gate follows the bottom plate as it rises at track start
XCgb gate bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate driver
* The rise goes through two PMOS in series, gated from the bottom plate, which limit the gate to
* hold node voltage at track start. The fall to the bottom plate is direct.
XMtop drive latch top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_a drive_mid bottom drive top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two short halves, for a gate rise of about 20 ns at ss_cold and little channel charge on drive_mid
XMres_b gate bottom drive_mid top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgb gate latch bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges XCgb too, gate fall below 1 ns at ss_cold

* input to bottom plate in track, gated from fast so that it opens before the gate falls
XMinp vin fast bottom vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bottom plate follows a full-scale step

* precharge in hold
* pre_g follows the top plate in track through XMpgp, so XMpreh stays off as fast falls at the
* sampling edge. It is lifted to vdd - VT as hold ends, and pulled towards the bottom plate, never
* below it, once hold rises, so XMpreh never faces the boosted top plate from a ground rail.
XMpre top fast precharge top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpreh precharge pre_g vdd top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpgp pre_g latch top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpgu vdd hold_b pre_up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpgucas pre_g vdd pre_up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold_b falls while pre_g is still at the top plate
XMpgcas pre_g vdd pre_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpgd pre_mid hold bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbot bottom hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, so the plates and fast fall gently, and the bottom plate stays put while hold turns the switch off at ss_cold

* fast held to vss through hold, cascoded against the boosted fast node
XMfcas fast vdd fast_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfoff fast_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends swath_boot
