* clock_driver, bootstrap, sampling_switch, hold_capacitor, sampler, source_follower, bias, track_hold on sky130, written by hois views
* an excerpt that keeps the first finger of each row

.subckt clock_driver clk track trackb late dummy_gate vdd vss
xinput_n_0 clock_n clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xinput_p_0 clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xtrack_n_0 track clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtrack_p_0 track clock_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xtrackb_n_0 trackb track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtrackb_p_0 trackb track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xdelay1_n_0 delay1 track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
xdelay1_p_0 delay1 track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
xdelay2_n_0 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
xdelay2_p_0 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
xdelay3_n_0 delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
xdelay3_p_0 delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
xdelay4_n_0 delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
xdelay4_p_0 delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
xnor_track_n_0 late track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xnor_delay_n_0 late delay4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xnor_track_p_0 nor_mid track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xnor_delay_p_0 late delay4 nor_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xreset_0 dummy_gate track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
xcouple dummy_gate late sky130_fd_pr__cap_mim_m3_1 W=5.465 L=5.465
xground dummy_gate vss sky130_fd_pr__cap_mim_m3_1 W=11.085 L=11.085
.ends clock_driver

.subckt bootstrap in gate track trackb late vdd vss
xturn_on_0 gate turn top top sky130_fd_pr__pfet_01v8 L=0.15 W=2.25 nf=1
xcharge_top_0 top gate vdd top sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrelease_0 turn track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xstart_0 turn track bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xinput_side_0 bottom gate in vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1
xcharge_bottom_0 bottom late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xcascode_0 gate vdd pull vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1
xpull_down_0 pull trackb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1
xboost top bottom sky130_fd_pr__cap_mim_m3_1 W=15.03 L=15.03
.ends bootstrap

.subckt sampling_switch in hold gate dummy_gate vss
xswitch_0 hold gate in vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1
xdummy_0 hold dummy_gate hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.47 nf=1
.ends sampling_switch

.subckt hold_capacitor hold vss
xhold hold vss sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
.ends hold_capacitor

.subckt sampler in hold gate track trackb late dummy_gate vdd vss
xbootstrap in gate track trackb late vdd vss bootstrap
xswitch in hold gate dummy_gate vss sampling_switch
xhold hold vss hold_capacitor
.ends sampler

.subckt source_follower hold out bias vdd vss
xfollower_0 vss hold out out sky130_fd_pr__pfet_01v8 L=0.15 W=4.92 nf=1
xsink_0 out bias vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.92 nf=1
.ends source_follower

.subckt bias ibias bias vdd vss
xinput_0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.385 nf=1
xfold_0 bias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.385 nf=1
xdiode_0 bias bias vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.51 nf=1
.ends bias

.subckt track_hold inp inn outp outn clk ibias vdd vss
xclock clk track trackb late dummy_gate vdd vss clock_driver
xsamplerp inp holdp gatep track trackb late dummy_gate vdd vss sampler
xsamplern inn holdn gaten track trackb late dummy_gate vdd vss sampler
xfollowerp holdp outp bias vdd vss source_follower
xfollowern holdn outn bias vdd vss source_follower
xbias ibias bias vdd vss bias
.ends track_hold
