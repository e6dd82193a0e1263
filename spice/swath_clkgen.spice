* SWATH two-phase non-overlapping clock generator
.subckt swath_clkgen clk track track_b hold hold_b vdd vss

* clock inverter
XMclk_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclk_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclk_b_cap vdd clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=5 ps=5 $ slower clk_b rise, so track_stack stays within 30 mV of vdd

* cross-coupled NOR pair
* The clock input drives the outer PMOS and the delayed feedback the inner one. The other way
* round, the clock edge kicks the stack node up to 150 mV above vdd.
XMtrack_nor_n1 track_phase clk_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, takes track_phase down early in the clk_b rise and keeps the sampling edge
XMtrack_nor_n2 track_phase hold_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrack_nor_p1 track_stack clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the output firmly against the clk_b kick
XMtrack_nor_p2 track_phase hold_delay track_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrow, less Miller charge on hold_delay
XMhold_nor_n1 hold_phase clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_nor_n2 hold_phase track_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_nor_p1 hold_stack clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as track_nor_p1
XMhold_nor_p2 hold_phase track_delay hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as track_nor_p2

* track buffers
* Tapered about 2.3 times a stage, from the minimum inverter of tables/inverter_delay.md.
XMtrack_drive_n track_drive track_phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrack_drive_p track_drive track_phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the track to track_b skew
XMtrack_drive_cap vdd track_drive vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slows the output stage input, against its Miller kick
* The output NMOS is lvt because it then takes over earlier in the rise of track_drive, which
* keeps the Miller kick on a high track small. The output stages are small, because a fast edge
* into the light loads of the bootstraps kicks their local inverters past the rails.
XMtrack_out_n track track_drive vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the bootstraps load each line with a few gates only
XMtrack_out_p track track_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtrack_b_out_n track_b track_phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrack_b_out_p track_b track_phase vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold buffers
XMhold_drive_n hold_drive hold_phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_drive_p hold_drive hold_phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhold_drive_cap vdd hold_drive vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMhold_out_n hold hold_drive vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds hold at vss as the fast nodes fall beside its drawn track
XMhold_out_p hold hold_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhold_b_out_n hold_b hold_phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_b_out_p hold_b hold_phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* non-overlap delays
* Only the falling edge of each delay node is timed, through a short switch and a long NMOS with
* its gate on vdd. A long device switched from its gate kicked the slow node 0.4 V past the rails.
* Its mobility loss at 125 C offsets the fast process. The slow corner still takes about three
* times as long as ff at 1.95 V and -40 C, so the non-overlaps run from 0.9 ns there to 2.7 ns at
* ss_cold.
XMtrack_delay_p track_delay track_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrack_delay_n track_delay track_b track_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrack_starve track_tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=3.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the non-overlap, 1.3 ns at tt and 2.7 ns at ss_cold
XMtrack_delay_cn vss track_delay vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtrack_delay_cp vdd track_delay vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ large near vss, where the NOR switches
XMhold_delay_p hold_delay hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_delay_n hold_delay hold_b hold_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_starve hold_tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shorter than XMtrack_starve, because XChold_b_edge delays hold_b
XMhold_delay_cn vss hold_delay vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMhold_delay_cp vdd hold_delay vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* edge-rate loads
* The bootstraps load the lines with a few gates at most, and track with none. Each output stage
* would then kick its own line 40 to 60 mV past a rail at ss_cold through its gate-drain overlap.
* We load the lines instead of slowing drive nodes, because a MOS capacitor on a drive node only
* covers one of the two edges.
XCtrack_b_edge track_b vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XChold_edge hold vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ hold also takes the coupling of the drawn bootstrap, 21 mV past a rail at 3.2 um
XCtrack_edge track vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ track has no gate load, so it takes the largest capacitor
XChold_b_edge hold_b vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ against the fast hold_phase fall at clk rise

* estimated wire loads
Cw_track track vss 2f
Cw_track_b track_b vss 2f
Cw_hold hold vss 2f
Cw_hold_b hold_b vss 2f
.ends swath_clkgen
