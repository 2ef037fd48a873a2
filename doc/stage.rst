mdac_stage: the 4-bit MDAC first stage
======================================

mdac_stage is the first stage of the pipeline converter. It is a fully differential, flip-around,
bottom-plate-sampled switched-capacitor MDAC with 17 unit capacitors a side, a 15-comparator sub-ADC with
switched-capacitor threshold subtraction, the DAC control, a switched-capacitor CMFB with a replica reference,
and the threshold ladder. The OTA core is mdac_ota (doc/ota.rst). Every bias comes from the one current into
``ibias``, and the references, VCM and the clock phases enter through ports. Nothing ideal is inside a cell.

``make views`` sizes every part from specs/mdac_sky130.toml and writes four netlists, cells/mdac_ota.spice,
mdac_array.spice, mdac_comparator.spice and mdac_stage.spice, with the sizes, the choices behind them and the
predicted figures at every corner in views/mdac.predict.toml. The cells are not drawn yet.

Ports
-----

.. list-table:: Ports of mdac_stage
   :header-rows: 1
   :widths: 22 12 66

   * - port
     - direction
     - function
   * - vinp, vinn
     - input
     - differential input, sampled on every unit's bottom plate and on each comparator's input capacitors in p1
   * - voutp, voutn
     - output
     - differential residue, 8.5 Vid − (k − 7.5) Vref for thermometer code k
   * - vrefp, vrefn
     - input
     - references, 2.65 V and 0.65 V (Vref = 2 V); they feed the DAC switches and the ladder
   * - vcm
     - input
     - 1.65 V; the summing nodes and the comparators' latch-side plates sit on it while p1e is high, and the
       CMFB's refresh capacitors take it in p2
   * - ibias
     - input
     - bias current, 0.5 uA into the OTA's reference diode; the CMFB replica mirrors it too
   * - p1, p1e, p2
     - input
     - sample phase, its early copy (falls 10 ns before p1) and the amplify phase
   * - lat
     - input
     - comparator strobe in the decision slot; the code is held when lat falls, before p2 rises
   * - cal, dcal1 to dcal15
     - input
     - with ``cal`` high the DAC takes the force bits ``dcal`` in place of the comparators
   * - dout1 to dout15
     - output
     - thermometer code; ``dout k`` is high when Vid is above threshold k, (k − 8) Vref / 8.5
   * - vdd, vss
     - supply
     - 3.3 V and ground

Circuit
-------

Array and switches
~~~~~~~~~~~~~~~~~~

mdac_array holds the 34 active units and a ring of 30 dummy units whose plates are on vss. Each unit is a
cap_mim_m3_1 whose top plate (c0) is on a summing node and whose bottom plate (c1) is switched. In p1 every bottom
plate is on the input and the summing nodes are on vcm. The summing nodes open first, on p1e, so the sampled charge
does not depend on the bottom-plate switches. In p2 the feedback units' bottom plates go to the outputs, and DAC
unit k goes to vrefp on the p side and to vrefn on the n side when its code bit is high, the other way when it is
low. The summing node sump feeds the OTA's inn, so that a rising voutp pulls it back.

Transmission gates carry every signal that spans 0.65 V to 2.65 V. The vrefp switch is one pfet and the vrefn
switch one nfet. klamdacsizer/sizing/switches.py sizes each switch for the time it has at the worst corner and
input. The on-resistance at VDS near zero comes from the tables at VDS = 0.1 V as 2 I/VDS − gds, which an ngspice
``.op`` reads 2 to 6 % lower (tests/test_switches.py).

Comparators and ladder
~~~~~~~~~~~~~~~~~~~~~~

Each comparator samples vinp and vinn on one array-sized capacitor a side in p1, with its latch-side plates on vcm.
When p1 falls, the bottom plates move to ladder taps 2k + 1 and 33 − 2k, and the latch-side plates float, so the
latch sees (tapp − tapn) − Vid at one common mode for all 15 thresholds. A StrongARM latch fires on lat, and a NOR
set-reset latch behind inverters holds ``dout`` until the next strobe. The ladder is 34 segments of
sky130_fd_pr__res_xhigh_po_1p41 from vrefn to vrefp. Its current of 3 uA is chosen so that the taps have settled
from the capacitors' load when lat rises, 100 ns into the decision slot.

DAC control and clocks
~~~~~~~~~~~~~~~~~~~~~~

Each code bit is s_k = cal ? dcal_k : dout_k, chosen by a transmission-gate multiplexer. NAND and NOR gates with
p2 drive the reference switches, so no unit is on both references and none is on a reference outside p2. Inverters
inside the stage make p1b, p1eb, p2b and calb. All logic is drawn from the same thick-oxide devices.

CMFB and replica
~~~~~~~~~~~~~~~~

The sense capacitors Cc (one unit) sit from each output to ``cmfb``. The refresh capacitors Cs (two units) take
(vcm, vb) in p2 and join (output, cmfb) in p1, when the OTA is out of the signal path, so in p2 the outputs see Cc
alone. The reference vb comes from a replica of the sinks M9/M10, one finger of their width and length, fed at
their current density through a pfet mirror from one finger of the OTA's reference. In the steady state the output
common mode at the end of p1 is VCM + V(cmfb) − V(vb), moved by the difference between the charge that the cmfb
and vb switches leave on Cs. When p1 falls the output gate under Cs opens first, so Cs's bottom plate floats and
both cmfb switches leave nearly their whole channels on ``cmfb``. A dummy nfet on ``cmfb``, clocked by p1b, takes
up about one of them. The rest lands on the two Cc and raises the output common mode for all of p2, by
``[cmfb.CORNER] sense_injection_mv``, 6.5 mV at tt in the views of commit e74c87c.

Timing
------

The clock edges of one 5 us period come from klamdacsizer/sizing/timing.py and are the benches' conditions.

.. list-table:: Clock edges from the rise of p1
   :header-rows: 1
   :widths: 30 20 50

   * - edge
     - time
     - reason
   * - p1e falls
     - 2.39 us
     - the summing nodes and latch-side plates open before the bottom plates
   * - p1 falls
     - 2.40 us
     - the comparators' bottom plates move to the taps
   * - lat rises
     - 2.50 us
     - the taps have settled from the capacitors' load
   * - lat falls
     - 2.67 us
     - the code is held before p2
   * - p2 rises, falls
     - 2.70 us, 4.90 us
     - amplify phase
   * - p1 rises
     - 5.00 us
     - next period

Sizing and predictions
----------------------

klamdacsizer/sizing/stage.py sizes the parts in order and writes each one's sizes, choices and figures to its own
table of views/mdac.predict.toml. The OTA core comes first (doc/ota.rst), then the array for its unit, the
switches for the array and the loop's crossover, the comparators and ladder around the array's unit, the CMFB
around the OTA's sinks, the logic for the switches it drives, and the settling from the OTA's prediction. When the
stage's current passes ``[supply] current_budget_ua`` at any corner, the sizing stops with an error that names the
stage's floor, which is the current of the sizing that keeps every other limit, and each part's share. Where the OTA
alone already draws more than the budget, the stage is sized without the budget to find that floor.

.. list-table:: Predicted figures, views/mdac.predict.toml at commit c4e3be2
   :header-rows: 1
   :widths: 42 28 30

   * - figure
     - key
     - tt (range over five corners)
   * - unit capacitor, drawn 5.84 um square
     - ``[array.CORNER] cu_ff``
     - 71.8 fF
   * - spread of a step height H_i, 1σ, from unit_sigma_pct
     - ``[array] step_sigma_pct``
     - 0.122 %
   * - input-referred noise: kT/C, OTA thermal, OTA flicker from 48.8 Hz, switches
     - ``[noise.CORNER]``
     - 84.9, 59.4, 28.9 and 8.2 uV, total 107.9 uV (107.7 to 108.0)
   * - stage current: VDD, IBIAS, vrefp, total
     - ``[current.CORNER]``
     - 15.31, 0.50, 3.24 and 19.05 uA (19.02 to 19.07)
   * - φ2 loop crossover and phase margin
     - ``[loopgain.CORNER]``
     - 877 kHz (873 to 885), 89.6°
   * - settling: τ, time to 0.05 % FS, error at 2.2 us
     - ``[settling.CORNER]``
     - 0.172 us, 1.69 us, 0.0025 % FS (0.0022 to 0.0027) at commit 65abbe1; the cal conversions are the worst
   * - comparator σ at thresholds 1, 8 and 15
     - ``[comparator.CORNER] kN_sigma_mv``
     - 5.04 mV (4.98 to 5.11) at commit e74c87c
   * - comparator worst ``|mean| + 3σ``
     - ``[comparator.CORNER] kN_worst_mv``
     - 15.9 mV at k = 1 and 15 (worst 16.2 mV at ff), 15.1 mV at k = 8, against 21 mV, at commit e74c87c
   * - CMFB: output common mode from VCM in the steady state, at the end of p2 and of p1
     - ``[cmfb.CORNER] cm_error_mv``, ``cm_error_p1_mv``
     - +2.5 mV (+1.6 to +3.7) and −4.0 mV (−4.7 to −3.1) at commit e74c87c
   * - worst on-resistance of a transmission gate, 0.65 to 2.65 V
     - ``[switches.sample.CORNER] ron_ohm``
     - 17.5 kΩ (21.8 kΩ at ss)

The kT/C share is ``[noise] sampled_uvrms`` of the specification, the switches take a share chosen in
``NoiseChoices``, and the OTA is sized for what remains of the 120 uV. The comparator's predicted mean is the taps'
residual when lat rises, the ladder's bias shift and the kick of the other comparators' isolation switches as the
input devices' gates take it through their own switches. The comparator's σ and mean are referred to the input
through the floating plates' capacitance before the strobe, when the pair is off.

Benches on the schematic
------------------------

The stage's cells are not drawn yet, so signoff/mdac.toml gives them ``layout = ""``, and each row's
``ROW/schematic`` item holds the schematic to it. The three benches below run in CI at the five corners.

current
~~~~~~~

benches/current.sp clocks the whole stage at a fixed input of 0.1 V for three periods. Until 5 ns the bench holds
the SC loop's steady-state relation, cmfb = Vocm − VCM + vb, on the inner net ``cmfb``. The transient's own
operating point is then that steady state, and the CMFB's capacitors start charged to it. The first period is a
warm-up, because the operating point leaves each comparator's output latch at its metastable point, where it
draws current until the first strobe. The bench averages each source's current over the next two periods. A
source whose average flows out of the stage, as vrefn's does, counts zero. The post script voids a run whose output
common mode is more than 50 mV from VCM, whose OTA leaves saturation, or whose common mode at the end of p1 of the
first measured period is more than 10 mV from the operating point's (DR3, DR15).

loopgain
~~~~~~~~

benches/loopgain.sp composes the φ2 loop from mdac_ota and mdac_array, with the DAC at code 8 and each switch held
as its tt on-resistance. A double-injection probe sits between the OTA output and the feedback plates, 1 TΩ gives
each summing node its DC, and a bench-side continuous loop drives ``cmfb``. The load a side is the back end and one
CMFB sense capacitor (DR2).

settling
~~~~~~~~

benches/settling.sp chains five conversions in one ngspice process a corner, with the load on throughout and the
sample phase cut to 0.5 us, as the inputs are constant. A ``cal`` conversion at Vid = −7.5 Vref/8.5 with force code
1 ends at −Vref. Two measured cal conversions follow at Vid = ±7.5 Vref/8.5 with force codes 14 and 1, for residues
of ±Vref, and then two measured normal-mode conversions at +0.35 Vref and −0.35 Vref. Each measured conversion so
follows one that ended at the opposite extreme residue, and the input moves by nine codes or more between
conversions. The normal-mode inputs sit 35 mV inside their code, beyond the ±30 mV that the offset rows allow, and
the cal conversions carry the largest steps. Each measured amplify phase runs on for 3/2.2 of φ2, 3 us at the
default's 2.2 us, and its end gives the settled value. The run uses reltol 3e-5 and a 20 ns step
ceiling, and reads its outputs on a 5 ns grid (doc/budget.rst). The post script voids a run whose code or settled
residue (5 % of Vref) is not the expected one (DR10), or whose common mode fails the checks of the current bench.
It compares the settling time to 0.05 % FS and the fitted τ with the prediction, and these two set pred_err_pct
(DR11). The error at the end of φ2 is compared on a line of its own and on the predictions page. It is exponential
in τ, so a 20 % error in it is a 2 % error in τ.

Output before the amplify phase
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Between two amplify phases the OTA runs open loop, and its output moves at three edges before p2 rises.

- When p2 falls, the DAC and feedback switches leave their channel charge on the bottom plates, which float through
  the gap. The summing nodes end 72 to 123 mV apart, and the output moves back from the previous residue by 0.39 to
  0.54 V in the 0.1 us gap.
- When p1 rises, the CMFB's refresh capacitors join the outputs and take a fifth of their difference. The plates'
  jump to the input drives the summing nodes by up to 3 V until the top-plate switch pulls them back, some 50 ns,
  which moves the output by about 0.35 V the other way. The output so ends p1 0.05 to 0.27 V from where p1 found it.
- When p1 falls, the sampling switches' charge leaves the summing nodes 80 to 104 mV apart, and the output runs
  towards a rail at 4.4 to 5.2 V/us for the 0.3 us decision slot. It ends beyond the saturation edge of its sources
  or sinks, which carry less there.

The prediction (``phases`` in klamdacsizer/sizing/settling.py) takes the same steps. Each switch's charge is the
switch sizing's estimate, half the channel and the overlap over the gate's swing (klamdacsizer/sizing/switches.py).
It lands on a plate loaded by the junctions of the plate's switches and divides onto the summing node through the
unit. The pair splits its tail as tanh of the summing nodes' difference. Each output takes its source's current
less its pair device's and its sink's, with the source and sink read from the tables at the drain voltage that
the output leaves them, so an output slows where its stack leaves saturation. The refresh capacitors take their
share of the output's capacitance, and the kick decays with the top-plate switch's time constant.

.. list-table:: Output and summing nodes at each edge at tt, predicted / measured, ``make -C studies/settling_start``
   at commit 4580312
   :header-rows: 1

   * - figure
     - cal_up
     - up (+0.35 Vref)
     - down (−0.35 Vref)
   * - summing nodes in the gap, mV
     - −165.8 / −120.7
     - −165.8 / −122.7
     - +111.3 / +72.9
   * - output when p1 rises, V
     - −1.384 / −1.462
     - −1.384 / −1.457
     - +0.182 / +0.311
   * - output when p1 falls, V
     - −1.454 / −1.523
     - −1.438 / −1.504
     - +0.455 / +0.576
   * - summing nodes in the decision slot, mV
     - +139.7 / +80.0
     - +105.4 / +103.8
     - −105.4 / −104.1
   * - output when p2 rises, V
     - −3.040 / −2.773
     - −2.915 / −2.924
     - +1.961 / +2.126
   * - error at the end of φ2, % FS
     - 0.00253 / 0.00257
     - 0.00065 / 0.00086
     - 0.00029 / 0.00043

cal_down mirrors cal_up within 3 mV. The charge estimate puts the summing nodes 35 to 55 % further apart than the
bench in the gap, and 75 % further in the cal conversions' decision slot, where the normal-mode ones agree within
2 %. So the cal conversions start 0.27 V beyond the bench, which raises their predicted error by about a quarter.
The predicted τ is 2.5 % shorter than the fitted one, which lowers the predicted error at 2.2 us by about a fifth.
In the cal conversions, which set error_pct_fs, the two nearly cancel. The normal-mode conversions start within
0.17 V of the bench and keep the τ error, and the bench's error is 1.3 to 1.5 times their predicted one.

.. list-table:: Cal conversions at the five corners, predicted / measured, ``make -C studies/settling_start
   CORNERS="ss ff sf fs" JOBS=2`` and ``CORNERS=tt`` at commit 4580312
   :header-rows: 1

   * - corner
     - output when p2 rises, V
     - error at the end of φ2, % FS
     - miss of the error, %
     - pred_err_pct, %
     - error predicted at commit 5edb61e, % FS
   * - tt
     - −3.040 / −2.773
     - 0.00253 / 0.00257
     - 1.57
     - 2.54
     - 0.00171
   * - ss
     - −3.054 / −2.879
     - 0.00249 / 0.00301
     - 20.69
     - 3.48
     - 0.00164
   * - ff
     - −3.032 / −2.660
     - 0.00249 / 0.00219
     - 11.99
     - 2.03
     - 0.00171
   * - sf
     - −3.026 / −2.743
     - 0.00217 / 0.00242
     - 11.43
     - 3.60
     - 0.00147
   * - fs
     - −3.059 / −2.803
     - 0.00267 / 0.00276
     - 3.50
     - 2.68
     - 0.00178

``signoff sim signoff/mdac.toml settling --schematic`` at the five corners, commit c5bbdf2, prints the same
figures, with residue_settling/schematic 0.0022 to 0.0030 % FS and pred_settling/schematic 2.03 to 3.60 %.

The bench's cal start moves from −2.66 V at ff to −2.88 V at ss, as the switches' charge in the decision slot
grows from 74 to 87 mV. The estimate moves the other way, 146 to 134 mV, and keeps the predicted start within
−3.03 to −3.06 V. The miss is abs(measured − predicted) / predicted, as the predictions page takes it. At ss the
error at the end of φ2 misses by 20.7 %, past the page's 20 %. ``make verify`` at commit a04a40c, with the
settling bench at reltol 3e-5 and a 20 ns ceiling and every finger an instance of its own, reads 2.1 to 19.7 %,
within the 20 % at every corner but by only 0.3 % at ss (doc/predictions.rst). The previous prediction started p2 at
the saturation edge, −2.58 V, and its error missed by 28 to 83 %.

A copy of the specification with a settling error of 0.01 % FS (``make -C studies/settling_start tight
CORNERS=tt`` at commit 4580312) sizes a faster OTA, τ 0.137 us predicted against 0.1435 us fitted. Its cal
conversions start at −3.09 V predicted and −2.89 V measured, and its error at the end of φ2 is 0.000104 % FS
predicted against 0.000163 % FS measured, a miss of 56 %. The previous prediction gave 0.000067 % FS, a miss of
142 %. There the τ that is 4.7 % short lowers the predicted error by some 40 % on its own.

Results
~~~~~~~

.. list-table:: ``signoff sim signoff/mdac.toml BENCH --schematic`` at the five corners, commit c4e3be2, 3.3 V, 27 °C
   :header-rows: 1

   * - corner
     - stage current uA
     - start-up error mV
     - pred_current %
     - loop crossover kHz
     - pred_loop %
     - settling error % FS
     - settling time us
     - τ us
     - pred_settling %
   * - tt
     - 19.05
     - 0.56
     - 0.28
     - 903
     - 3.05
     - 0.0026
     - 1.679
     - 0.1761
     - 3.62
   * - ss
     - 18.91
     - 0.50
     - 0.78
     - 898
     - 2.87
     - 0.0030
     - 1.704
     - 0.1772
     - 5.51
   * - ff
     - 19.17
     - 0.88
     - 0.78
     - 920
     - 4.23
     - 0.0022
     - 1.653
     - 0.1751
     - 2.03
   * - sf
     - 19.02
     - 0.88
     - 0.28
     - 912
     - 3.04
     - 0.0024
     - 1.669
     - 0.1754
     - 4.16
   * - fs
     - 19.05
     - 0.36
     - 0.27
     - 900
     - 2.63
     - 0.0028
     - 1.689
     - 0.1769
     - 3.92

Second opinions
---------------

.. list-table:: Figures that signoff does not simulate, each against a second opinion
   :header-rows: 1
   :widths: 30 40 30

   * - figure
     - second opinion
     - result
   * - noise split
     - the parts against a hand sum, and the OTA's part against an ngspice ``.noise`` of the core in the φ2
       loop at tt (tests/test_noise.py)
     - 66.03 uV predicted, 66.02 uV measured
   * - switch on-resistance
     - an ngspice ``.op`` sweep of a transmission gate over 0.65 to 2.65 V at tt (tests/test_switches.py)
     - prediction 2 to 6 % high; worst 17.5 kΩ against 16.6 kΩ
   * - replica reference
     - an ngspice ``.op`` of the core and the replica at tt (tests/test_cmfb.py)
     - cmfb − vb −4.54 mV predicted, −4.507 mV measured
   * - charge injection
     - a hand estimate of the channel charge against an ngspice transient of one switch on 50 fF and on the
       summing node (tests/test_switches.py, tests/cases/switches)
     - nfet half −9.7 mV by hand, −12.4 mV measured; summing node +0.29 against +0.19 mV

Other specifications
--------------------

``make views SPEC=path`` sizes another specification (README.md). The benches' lengths follow its timing. The
current bench warms up for one period and averages over the next two, and each measured amplify phase of the
settling bench lasts 3/2.2 of φ2. tests/test_stage_sizing.py sizes the two variants of tests/cases/variants below.

The half-rate variant runs at 100 kS/s with every phase twice as long, so φ2 is 4.4 us and the settling bench's
measured amplify phases last 6 us. The plan's τ doubles, and the OTA is sized for half the GBW, with 1 uA a side in
the pair.

The 90 uV variant lowers ``[noise] budget_uvrms`` from 120 uV. At the plan's 72 fF unit no OTA meets what the
85 uV kT/C share leaves, so the sizing raises the unit to 120 fF (doc/ota.rst), where the kT/C part is 65.2 uV and
the OTA's thermal part 54.0 uV at tt. The pair then takes 2.25 uA a side, against 2 uA in the default.

.. list-table:: Predicted figures at the worst corner, from the prediction files of ``make views
   SPEC=tests/cases/variants/NAME.toml`` and, for the default, views/mdac.predict.toml, at commit 36a9196
   :header-rows: 1
   :widths: 34 24 14 14 14

   * - figure
     - key
     - default
     - half_rate
     - noise_90uv
   * - unit capacitor
     - ``[stage] cu_ff``
     - 72 fF
     - 72 fF
     - 120 fF
   * - stage current
     - ``[current.CORNER] total_ua``
     - 19.071 uA at fs
     - 12.734 uA at fs
     - 20.535 uA at fs
   * - input-referred noise
     - ``[noise.CORNER] total_uvrms``
     - 108.0 uV at ss
     - 110.1 uV at ss
     - 89.1 uV at ss
   * - settling time to 0.05 % FS
     - ``[settling.CORNER] settling_time_us``
     - 1.63 us at fs
     - 3.26 us at fs
     - 1.60 us at fs
   * - settling error at the end of φ2
     - ``[settling.CORNER] error_pct_fs``
     - 0.0018 % FS at fs
     - 0.0018 % FS at fs
     - 0.0016 % FS at fs

The half-rate variant's noise is higher than the default's because its record's lowest bin is 24.4 Hz and its
smaller pair has more flicker noise (38.5 uV at tt against 28.9 uV).

Studies
-------

``make -C studies/stage_thresholds`` finds the stage's effective thresholds by bisection of a DC input, with the
stage's own ladder, clocks and strobe. Before the comparators' input gates were isolated from their plates at the
strobe, a comparator far from its threshold kicked the two taps it shares with the comparator on the mirrored
threshold, and thresholds 1, 3, 13 and 15 moved by 150 to 250 mV towards zero (tt, ss and ff). With the isolation switches the five thresholds lie within 0.9 mV of
their ideal values at the five corners (cells of commit 4f17b7f, 7 bisection steps over ±16 mV, a resolution of
0.125 mV). The study's decks run at ngspice's default reltol, so the shifts that it writes for the offset rows are
not converged in it (doc/offset.rst, Loaded-ladder shift).

``make -C studies/settling_start`` runs the settling bench with its outputs and summing nodes written out and
prints where the output stands at each edge before the amplify phase beside the prediction; its runs are in the
settling part above.

``make -C studies/corners`` runs the shortest bench of each new block at the crossings of the process corners with
the passive corners, and at −40 °C, 85 °C, 3.0 V and 3.6 V (doc/corners.rst). It ran on the cells of
commit 5edb61e. No block stopped working at those conditions and none missed a binding row. The stage drew 18.56 to
19.68 uA. At 125 °C the settling error is 0.0203 % FS, reached 1.998 us into the 2.2 us phase. At 3.0 V the ±Vref
residue falls 13.3 mV short of 2 V, 9.2 mV more than at 3.3 V. input_noise reaches 120 uV at 91.2 °C.
``make -C studies/cold_start`` shows a cold start within 10 mV of VCM at period 6.
