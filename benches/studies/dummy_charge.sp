dummy switch charge over the input range, sky130 half circuits
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param vdd=1.8 vcm=0.35 wprobe=40
.param level1=0.3 level2=0.4 level3=0.5 level4=0.6
.param woff1={wprobe} woff2={wprobe} woff3={wprobe} woff4={wprobe}
.csparam wprobe={wprobe} level1={level1} level2={level2} level3={level3} level4={level4}
.csparam woff1={woff1} woff2={woff2} woff3={woff3} woff4={woff4}

* switch, ideal bootstrap, ideal hold capacitor
.subckt side in hold track
rsrc in source 25
xswitch hold gate source 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
chold hold 0 1p
bboot gate 0 v = v(track) * (v(in) + vdd)
.ends

.subckt pair inp inn holdp holdn track
xp inp holdp track side
xn inn holdn track side
.ends

.subckt dummies holdp holdn gate params: w=5
xdp holdp gate holdp 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
xdn holdn gate holdn 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends

* inputs
vlow low 0 {vcm-0.2}
vmid mid 0 {vcm}
vhigh high 0 {vcm+0.2}

* threshold at the bottom of the swing
xthreshold low low low 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15

* clock phases
vtrack track 0 pwl(0 1 0.5n 1 0.55n 0)
vphase phase 0 pwl(0 0 0.56n 0 0.61n 1)

* dummy gate drives
bplain gplain 0 v = vdd * v(phase)
boff1 goff1 0 v = level1 * v(phase)
boff2 goff2 0 v = level2 * v(phase)
boff3 goff3 0 v = level3 * v(phase)
boff4 goff4 0 v = level4 * v(phase)

* no dummy
xnone_neg low high none_neg_p none_neg_n track pair
xnone_zero mid mid none_zero_p none_zero_n track pair
xnone_pos high low none_pos_p none_pos_n track pair

* conducting dummy, half width
xplain_neg low high plain_neg_p plain_neg_n track pair
xplain_zero mid mid plain_zero_p plain_zero_n track pair
xplain_pos high low plain_pos_p plain_pos_n track pair
xdplain_neg plain_neg_p plain_neg_n gplain dummies w=5
xdplain_zero plain_zero_p plain_zero_n gplain dummies w=5
xdplain_pos plain_pos_p plain_pos_n gplain dummies w=5

* dummy held off, four gate levels
xoff1_neg low high off1_neg_p off1_neg_n track pair
xoff1_zero mid mid off1_zero_p off1_zero_n track pair
xoff1_pos high low off1_pos_p off1_pos_n track pair
xdoff1_neg off1_neg_p off1_neg_n goff1 dummies w={woff1}
xdoff1_zero off1_zero_p off1_zero_n goff1 dummies w={woff1}
xdoff1_pos off1_pos_p off1_pos_n goff1 dummies w={woff1}
xprobe1 mid mid probe1_p probe1_n track pair
xdprobe1 probe1_p probe1_n goff1 dummies w={2*wprobe}

xoff2_neg low high off2_neg_p off2_neg_n track pair
xoff2_zero mid mid off2_zero_p off2_zero_n track pair
xoff2_pos high low off2_pos_p off2_pos_n track pair
xdoff2_neg off2_neg_p off2_neg_n goff2 dummies w={woff2}
xdoff2_zero off2_zero_p off2_zero_n goff2 dummies w={woff2}
xdoff2_pos off2_pos_p off2_pos_n goff2 dummies w={woff2}
xprobe2 mid mid probe2_p probe2_n track pair
xdprobe2 probe2_p probe2_n goff2 dummies w={2*wprobe}

xoff3_neg low high off3_neg_p off3_neg_n track pair
xoff3_zero mid mid off3_zero_p off3_zero_n track pair
xoff3_pos high low off3_pos_p off3_pos_n track pair
xdoff3_neg off3_neg_p off3_neg_n goff3 dummies w={woff3}
xdoff3_zero off3_zero_p off3_zero_n goff3 dummies w={woff3}
xdoff3_pos off3_pos_p off3_pos_n goff3 dummies w={woff3}
xprobe3 mid mid probe3_p probe3_n track pair
xdprobe3 probe3_p probe3_n goff3 dummies w={2*wprobe}

xoff4_neg low high off4_neg_p off4_neg_n track pair
xoff4_zero mid mid off4_zero_p off4_zero_n track pair
xoff4_pos high low off4_pos_p off4_pos_n track pair
xdoff4_neg off4_neg_p off4_neg_n goff4 dummies w={woff4}
xdoff4_zero off4_zero_p off4_zero_n goff4 dummies w={woff4}
xdoff4_pos off4_pos_p off4_pos_n goff4 dummies w={woff4}
xprobe4 mid mid probe4_p probe4_n track pair
xdprobe4 probe4_p probe4_n goff4 dummies w={2*wprobe}

.control
set num_threads=1

* probe widths
* the dummy junction also loads the hold node, so its width is solved from two probe widths.
tran 1p 2n 0 1p
meas tran none_pre find v(none_zero_p) at=0.499n
meas tran none_post find v(none_zero_p) at=2n
let step0 = none_post - none_pre
foreach n 1 2 3 4
  meas tran pre1 find v(off{$n}_zero_p) at=0.499n
  meas tran post1 find v(off{$n}_zero_p) at=2n
  meas tran pre2 find v(probe{$n}_p) at=0.499n
  meas tran post2 find v(probe{$n}_p) at=2n
  let step1 = post1 - pre1
  let step2 = post2 - pre2
  let slope1 = (step1 - step0) / wprobe
  let slope2 = (step2 - step0) / (2 * wprobe)
  let loading = (slope1 - slope2) / (step2 - step1)
  let width = -step0 / (slope1 + step1 * loading)
  alterparam woff{$n} = $&width
end

* sized widths
reset
tran 1p 2n 0 1p
echo variant input step_p_mv step_n_mv diff_mv
foreach variant none plain off1 off2 off3 off4
  let worst = 0
  foreach input neg zero pos
    meas tran pre_p find v({$variant}_{$input}_p) at=0.499n
    meas tran post_p find v({$variant}_{$input}_p) at=2n
    meas tran pre_n find v({$variant}_{$input}_n) at=0.499n
    meas tran post_n find v({$variant}_{$input}_n) at=2n
    let step_p = 1000 * (post_p - pre_p)
    let step_n = 1000 * (post_n - pre_n)
    let diff = step_p - step_n
    let worst = max(worst, abs(diff))
    echo $variant $input $&step_p $&step_n $&diff
  end
  echo $variant range_mv = $&worst
end
foreach n 1 2 3 4
  let level = level{$n}
  let width = woff{$n}
  echo off{$n} level_v = $&level width_um = $&width
end
let threshold = @m.xthreshold.msky130_fd_pr__nfet_01v8[vth]
echo threshold_low_v = $&threshold

* switch on-resistance at the slow corner
* circbyline lowercases its lines, so the library is opened from its own folder.
* the quotes keep the kit root's name in upper case.
cd "$PDK_ROOT/sky130A/libs.tech/combined"
circbyline switch on-resistance, ss
circbyline .lib sky130.lib.spice ss
circbyline .temp 125
circbyline .param vdd=1.62
circbyline vsource source 0 0.15
circbyline vds drain source 1m
circbyline vgs gate source {vdd}
circbyline xswitch drain gate source 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
circbyline .end
dc vsource 0.15 0.55 0.2
let ron = -1m / i(vds)
let pole_ghz = 1e-9 / (2 * pi * (ron + 25) * 1p)
print v(source) ron pole_ghz
.endc

.end
