Design review
=============

The proof block of Hois is a differential track/hold in which each half has a bootstrapped NMOS sampling switch, a dummy switch on the hold node, a MIM hold capacitor and a source follower. Three reviews of its plan, *Hois architecture*, filed the cases below. This page lists every finding with the fix that the plan took and the test or run that will cover it. A finding stays in the pending list as a ``hois:review:`` row until that test or run exists.

First review
------------

The first review is recorded in *Design review of the architecture*. Every finding was rated serious, and no requirement or limit was eased to answer it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 22 7

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - R1
     - With the clock held high, ``.ac`` and ``.noise`` start from an operating point in which the boost capacitor is open, so the switch gate cannot rise above VDD and the switch is nearly off.
     - serious
     - Every bench opens with a transient of at least three clock cycles. The small-signal benches then hold ``gatep``, ``gaten``, ``holdp`` and ``holdn`` at their transient values through DC sources in series with 1 GH inductors, and fail when the switch gate-source voltage from ``.op`` differs from the transient's by more than 20 mV.
     - ``track`` and ``noise`` benches printing both gate-source voltages, and one transient bandwidth run within 10 % of ``.ac``
     - built: ``track`` and ``noise`` print the switch gate-source voltage from ``.op`` beside the transient's and fail beyond 20 mV, run at three corners on the extracted top, and the transient bandwidth (``make study-crosscheck``) lies within 0.3 % of ``.ac`` at each corner (*Track, noise and feedthrough benches*)
   * - R2
     - In hold, ``.ac`` leaves the hold node floating near 0.2 V, which cuts off an NMOS follower, so a block with −45 dB of feedthrough reads about −89 dB.
     - serious
     - ``feedthrough`` is a transient with one track phase, then the clock held low and a full-scale 100 MHz sine for eight periods. ``ft_db`` is the 100 MHz output component over whole periods. ``.ac`` with the held operating point is kept as a one-time cross-check within 3 dB.
     - ``feedthrough`` bench by transient, and the one-time ``.ac`` cross-check
     - built: ``feedthrough`` by transient at three corners and over 10 samples on the extracted top, and ``.ac`` at the held operating point (``make study-crosscheck``) within 0.03 dB of it at each corner (*Track, noise and feedthrough benches*)
   * - R3
     - Both planted faults sat in the sizing, which refused a design that missed its own prediction, so ``make`` failed and signoff counted the failed build as no catch.
     - serious
     - The fault patches change the step that builds ``TrackHold`` from the ``Design``, which both the netlist and layout writers read. The sizing always returns its best design and records each predicted miss. Each kit has its own make target.
     - A cargo test that applies each patch to a copy, builds it and finds the change in the netlist, and ``signoff run ... --only faults`` catching both faults
     - built: the sizing returns its best design, ``tests/faults.rs`` applies each patch to a copy, builds it and finds the change, and signoff catches both faults (*Track/hold top*)
   * - R4
     - The headroom window required the sampling switch to be in saturation, which it never is in track, so no window existed on either kit.
     - serious
     - Each device is checked in the region it needs. The switch and the bootstrap input device must be in triode with the assumed overdrive, the follower and its sink in saturation, and the dummy must have positive overdrive or have its channel charge predicted as zero. Every charge term uses max(0, overdrive).
     - Unit tests of the window on both kits, including the SG13G2 PMOS-follower shortfall, and the ``pedestal`` bench against the prediction
     - window tests on SKY130 and the ``pedestal`` bench on the schematic against the prediction built (*Pedestal*), SG13G2 not yet
   * - R5
     - A pedestal limit taken as the worst step over ±0.4 V cannot be met together with the bandwidth row on SKY130 with a plain dummy.
     - serious
     - A first fix made the worst step over the range a stretch row, which eased the pedestal row, and was withdrawn. The dummy is now held below threshold and cancels with its overlap capacitance (S1 below), which removes the conflict. ``pedestal_range`` (``range_mv`` at most 2 mV over −0.4, 0 and +0.4 V differential) is binding on both kits beside ``pedestal`` and ``pedestal_mismatch``.
     - ``pedestal`` bench printing ``diff_mv`` and ``range_mv``, and the binding ``pedestal_range`` row at three corners
     - built: the held-off dummy, and ``pedestal`` printing both figures with the binding ``pedestal_range`` at the seven corners on the extracted top (*Pedestal*)
   * - R6
     - A bootstrapped dummy gate fails both ways. Boosted from the hold node it cancels no channel charge and ``dummy_removed`` goes uncaught, and boosted from the input it couples the input into the held sample at −37 dB.
     - serious
     - The dummy gate is never bootstrapped. The pedestal model counts the overlap and channel charge of switch and dummy with body effect, and the predicted ``dummy_removed`` step must exceed 2 mV by 50 % at every corner.
     - ``dummy_removed`` fault at all three corners, and ``pedestal`` on the schematic with and without one dummy before layout
     - built: the pedestal model and the 3 mV requirement, ``pedestal`` on the schematic with one dummy idle, and the ``dummy_removed`` fault caught at all seven corners on the extracted top (26.1 to 42.1 mV, *Pedestal*)
   * - R7
     - ``device_stress`` held the largest voltage between any two terminals against the supply plus 10 %, which the bootstrapped switch's gate-to-bulk voltage exceeds by design.
     - serious
     - The figure is the largest \|Vgs\|, \|Vgd\| or \|Vds\| of any MOS over the ``dynamic`` stimulus, divided by the corner's own supply and held to 1.1. Gate to bulk counts only while the channel is not inverted.
     - ``stress`` bench at all corners on the clean block, and a patch removing the pull-down cascode that must fail it
     - built: ``stress`` on the extracted top at the seven corners (at most 1.096), and the ``cascode_removed`` fault caught at all seven (1.102 to 1.209, *Dynamic and stress benches*)
   * - R8
     - The noise budget left out follower flicker noise from 10 kHz and the noiseless source resistors, so a design filled to 250 µV measures about 270 µV.
     - serious
     - The budget has three terms, follower and sink flicker noise to the follower pole, follower and sink thermal noise on the output capacitance, and switch noise kT/C_H · R_on/(R_on + r_src). The characterisation measures γ and the flicker coefficient per kit and corner, and the noise compare bound is ±15 %.
     - Characterisation ``.noise`` of single devices at each corner within 25 % of the fitted flicker term, and the ``noise`` bench at ``slow_hot_low`` and ``fast_cold_high``
     - built: the characterisation ``.noise`` check on five devices, and the ``noise`` bench at all seven corners on the extracted top (at most 178.7 µV)
   * - R9
     - The root-sum-square bandwidth split overstates two real poles by 7 to 9 %, so a block sized to 1 GHz fails the bandwidth row at the corner it was sized at.
     - serious
     - ``rss_bandwidth`` is kept with its reproduction test, but the sizing uses the exact two-pole condition in ``two_pole_bandwidth``. The bandwidth compare bound is ±10 %.
     - Unit test giving 0.910 GHz for two poles at 1.414 GHz, and ``track`` at ``slow_hot_low`` against the exact prediction
     - unit test built, and ``track`` run at ``slow_hot_low`` on the extracted top (1.202 GHz against 1.054 GHz predicted); ``hois compare``, which holds them, not yet
   * - R10
     - CI was budgeted for 8 cores, and on the 2-core machine the two signoff runs need up to 80 minutes against the 60-minute limit.
     - serious
     - The budget is set in core-minutes for 2 cores, with 15 minutes of serial steps, 80 core-minutes for both signoff runs and a ceiling per bench. Supply current is read from the ``dynamic`` run, ``feedthrough_mismatch`` takes 10 samples and the pedestal inputs share one run.
     - ``.ci/run`` under ``taskset -c 0,1`` with per-bench times from ``report.json``, recorded with the command that made them
     - SKY130: per-bench times of all six benches on the extracted top, and every CI step under ``taskset -c 0,1`` at seven corners, recorded (*CI budget*); the SG13G2 run and its stand-in figures not yet

Second review
-------------

The second review filed one case against the dummy switch. It concerns the binding row ``pedestal_range`` and the ``bandwidth`` row on SKY130.

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 27 16 16 6

   * - ID
     - Failing case
     - Held
     - Figures
     - Rule taken
     - Covered by
     - Status
   * - S1
     - A conducting plain dummy absorbs channel charge that follows the held voltage, so on SKY130 ``pedestal_range`` and ``bandwidth`` cannot both be met.
     - Yes, for the conducting dummy. A dummy held off removes the conflict at the typical corner.
     - With a 10 µm switch on 1 pF, ``range_mv`` is 3.02 with the plain dummy and 0.74 without a dummy. The range is proportional to switch width per hold capacitance, so 2 mV allows 6.6 µm/pF with the plain dummy. R_on at the slow corner is 127 Ω for 10 µm (1.27 kΩ·µm), which keeps the switch pole below 0.83 GHz for any C_H at that ratio. A dummy held off at 0.4 V and sized to 59.6 µm gives a ``range_mv`` of 0.89.
     - The dummy is held below threshold over the whole swing and cancels with its overlap capacitance, as the dummy switch rule below gives. ``pedestal_range`` is binding (R5).
     - The dummy study deck, the ``pedestal`` bench's ``range_mv`` at three corners on the extracted block, and ``dummy_removed`` caught
     - built: the study run, the dummy of the rule, ``range_mv`` at the seven corners on the extracted top (at most 1.198 mV, with the cross device) and ``dummy_removed`` caught (*Pedestal*)

The study deck is ``benches/studies/dummy_charge.sp``. It loads the models from the kit root in ``$PDK_ROOT``, which the Makefile sets to ``/opt/pdk`` where it is not given. Every figure in this section comes from one run of it, from the repository root, which took 15 s on one core and writes ``build/studies/dummy_charge.log``::

   make study-dummy

The deck simulates both halves of each differential input on the SKY130 schematic at the typical corner (tt, 1.8 V, 27 °C). Each half is an ``nfet_01v8`` switch of 10 µm by 0.15 µm fed from its input through 25 Ω, with an ideal 1 pF capacitor as the hold capacitor and no load on the hold node. The switch gate is an ideal bootstrap that sits at the input plus 1.8 V in track and falls to 0 V in 50 ps at 0.5 ns. The dummy gate rises in 50 ps from 0.56 ns, after the switch is off. The input common mode is 0.35 V, and the differential inputs are −0.4, 0 and +0.4 V. The step of each hold node is its voltage at 2 ns minus its voltage at 0.499 ns, and the differential step is the positive side's step minus the negative side's.

Each dummy held off is sized by the deck itself. A first transient measures the per-side step at zero differential input with two probe widths, and the width that makes that step zero is solved with the dummy's junction capacitance on the hold node taken into account. A second transient measures every variant with the solved widths.

.. list-table:: Hold steps at the typical corner, 10 µm switch on 1 pF
   :header-rows: 1

   * - Dummy
     - Gate high level (V)
     - Width (µm)
     - Step per side at 0 V (mV)
     - Steps at −0.4 V, positive and negative side (mV)
     - Differential steps at −0.4, 0 and +0.4 V (mV)
     - ``range_mv``
   * - none
     - n/a
     - n/a
     - −11.71
     - −11.34, −12.08
     - 0.74, 0, −0.74
     - 0.74
   * - plain, conducting
     - 1.8
     - 5
     - −3.20
     - −1.67, −4.70
     - 3.02, 0, −3.02
     - 3.02
   * - held off
     - 0.3
     - 79.7
     - 0.00
     - 0.43, −0.36
     - 0.78, 0, −0.78
     - 0.78
   * - held off
     - 0.4
     - 59.6
     - 0.00
     - 0.52, −0.38
     - 0.89, 0, −0.89
     - 0.89
   * - held off
     - 0.5
     - 47.6
     - 0.00
     - 0.69, −0.40
     - 1.09, 0, −1.09
     - 1.09
   * - held off
     - 0.6
     - 39.5
     - 0.00
     - 1.04, −0.45
     - 1.49, 0, −1.49
     - 1.49

The differential steps at ±0.4 V are equal and opposite, and the step at 0 V is zero, because the halves are identical. The dummy's part of the range is the range less the 0.74 mV of the switch alone. It is 0.04, 0.15, 0.35 and 0.75 mV at 0.3, 0.4, 0.5 and 0.6 V, so weak inversion at the bottom of the swing sets in well below the threshold. The deck gives a threshold of 0.74 V at the lowest hold voltage of 0.15 V, so the channel-off bound there is 0.89 V. That bound must be taken at the lowest hold voltage, where the dummy's gate-source voltage is largest, and not at the highest.

The same run loads the slow corner (ss, 1.62 V, 125 °C) for one switch of 10 µm by 0.15 µm with its gate at the source plus 1.62 V, as the ideal bootstrap gives, and 1 mV across it. The switch pole counts the 25 Ω source and 1 pF, and leaves out the follower and the charge sharing of a real bootstrap, both of which lower it.

.. list-table:: Switch on-resistance at the slow corner
   :header-rows: 1

   * - Source voltage (V)
     - R_on (Ω)
     - Switch pole 1/(2π(R_on + 25 Ω)·1 pF) (GHz)
   * - 0.15
     - 119.7
     - 1.100
   * - 0.35
     - 123.7
     - 1.070
   * - 0.55
     - 127.3
     - 1.045

Third review
------------

The third review, *Design review of the architecture* (Third review: corners, sizes and cancellation), read the plan's two new corners on both kits, the sizes set, the drawn-coupling feedthrough model and the cancellation cell's drawing. Every finding was rated serious, and no limit, corner, sample count or gate was eased to answer it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 22 7

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - C1
     - Two more corners take the SKY130 run from about 37 to 47 core-minutes and SG13G2 the same, about 94 against the 80 core-minutes that both runs share.
     - serious
     - The budget stays. A shorter settling before the first held sample of ``dynamic`` and fault builds that reuse ``target/`` bring the runs within it, and the sizes set has its own line of 5 core-minutes a kit.
     - The five-corner SKY130 run under ``taskset -c 0,1`` with the projection for both kits, in the CI budget
     - the five-corner SKY130 run under ``taskset -c 0,1`` built, with the projection; at seven corners the SKY130 steps take 37.1 minutes on two cores and both signoff runs 60.4 of the 80 core-minutes, but the sizes set takes 15.3 core-minutes a kit against 5, so both kits would take 64.0 minutes, 4.0 over the limit (*CI budget*, Seven corners); the SG13G2 stand-in not yet
   * - C2
     - A row that misses at a new corner and goes on the pending list stops gating the corners where it is met, and ``cascode_removed`` needs ``device_stress`` to pass on the clean block.
     - serious
     - The lock is copied in the change that mends the design. A row still missing at a new corner stays pending beside an own row of the same figure and limit, restricted to the corners where it is met.
     - The corners repair's run at five corners with every fault caught
     - built: every row met at the five corners on the extracted block, so no row went pending, and all three faults caught at every corner; with the seven corners of the next lock, copied in the change that mended the design, every row met at all seven and all three faults caught at every corner (*Track/hold top*)
   * - C3
     - Two crossings beyond the new corners missed before (sf, 1.62 V, 125 °C and ss, 1.98 V, 125 °C), and the crossing study left out transistors against passives.
     - serious
     - Both are run once after the mend, and a miss stands as a ``hois:study:crossings`` row. The crossing study adds slow transistors with low passives and fast with high.
     - The corners repair's two crossing runs, and the crossing study's table
     - the two crossing runs built (``make study-crossings``, *Track/hold top*); on the present design ss, 1.98 V, 125 °C is the locked ``slow_hot_high`` and met, and sf, 1.62 V, 125 °C met on a second run; the crossing study not yet
   * - C4
     - With cancellation the feedthrough is the difference of two couplings of about 2.8 fF, so a model that sees equal paths predicts −125 dB or less against perhaps −76 dB.
     - serious
     - Both paths are taken from the drawn geometry, the cancelling path's cross-over route included. The cancelled figure keeps the ±6 dB bound, and the ``cancel_same_side`` figure is predicted too.
     - ``hois compare`` on the cancelled block and on the fault run
     - not yet
   * - C5
     - At SG13G2 ``slow_cold_low`` an NMOS follower needs a common mode near 1.01 V, which takes the input top to about 1.21 V and the hold-mode gate-drain voltage of the switch past the stress limit.
     - serious
     - The headroom window also keeps the top of the input within 1.1 times the corner's supply, and no window is a named miss with a written design (status 3). The SG13G2 headroom study covers all five corners.
     - The SG13G2 headroom study at five corners
     - not yet

Dummy switch rule
-----------------

The dummy switch is held below threshold over the whole input swing, and its overlap capacitance alone cancels the charge that the sampling switch releases onto the hold node. *Hois architecture* takes this rule in The proof block and its Sizing method (Pedestal, Headroom). The sizing builds it (*Sizing*, Models), and the ``sampling_switch`` cell holds the dummy at the sized width. The ``sampler`` drives the dummy gate to V_DH from the clock driver's divider (*Pedestal*).

The dummy gate swings from ground to a separate level V_DH. This level is never VDD and never bootstrapped, and it is made without a resistor. V_DH is the highest level at which the dummy, at its cancelling width, absorbs charges at the lowest and the highest hold voltage that differ by at most 0.2 mV times C_H (a tenth of the pedestal limit), at every corner. The pedestal model takes both charges from the characterisation. On SKY130 at the typical corner, of the levels in the study, this gives 0.4 V for 1 pF. The SKY130 design has a hold capacitor of 0.4 pF, which narrows the allowance to 0.08 fC, and the sizing takes 0.2 V at the typical corner. The divider that makes it gives 0.18 to 0.22 V at the other corners in the sizing's model.

The dummy width is set so that the step of each half at the input common mode is zero. The width is the switch charge over the dummy's charge per width at V_DH, measured per kit and corner by the characterisation command. The dummy's junction capacitance adds to the hold node, so it sets the steps at the other hold voltages and corners but not the zero. The study gives 59.6 µm for a 10 µm switch on 1 pF at the typical corner on SKY130, six times the switch width, and the sizing's model gives 58.7 µm for the same case. The headroom window then requires the dummy to be below threshold at V_DH at the lowest hold voltage, at every corner, rather than to have positive overdrive. Because the dummy carries the whole per-half step, ``dummy_removed`` leaves that step uncancelled on one side (11.7 mV in the study).
