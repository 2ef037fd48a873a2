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
alone. In the steady state the output common mode is VCM + V(cmfb) − V(vb). The reference vb comes from a replica
of the sinks M9/M10, one finger of their width and length, fed at their current density through a pfet mirror
from one finger of the OTA's reference. A dummy nfet on ``cmfb``, clocked by p1b, takes up the charge of the two
cmfb switches when p1 falls.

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
around the OTA's sinks, the logic for the switches it drives, and the settling from the OTA's prediction. The stage
stops with an error that names each part's share when its current passes ``[supply] current_budget_ua`` at any
corner.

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
     - 0.172 us, 1.62 us, 0.0017 % FS (0.0015 to 0.0018); the cal conversions are the worst
   * - comparator σ at thresholds 1, 8 and 15
     - ``[comparator.CORNER] kN_sigma_mv``
     - 5.69 mV (5.63 to 5.77)
   * - comparator worst ``|mean| + 3σ``
     - ``[comparator.CORNER] kN_worst_mv``
     - 19.7 mV at k = 1 and 15 (worst 20.3 mV at ff), against 21 mV
   * - CMFB: output common mode from VCM in the steady state
     - ``[cmfb.CORNER] cm_error_mv``
     - −2.7 mV (−3.3 to −2.0)
   * - worst on-resistance of a transmission gate, 0.65 to 2.65 V
     - ``[switches.sample.CORNER] ron_ohm``
     - 17.5 kΩ (21.8 kΩ at ss)

The kT/C share is ``[noise] sampled_uvrms`` of the specification, the switches take a share chosen in
``NoiseChoices``, and the OTA is sized for what remains of the 120 uV. The comparator's predicted mean includes a
bound on the kick that the input devices take when their isolation switches open, which the stage threshold study
below reads smaller and of the other sign at some thresholds.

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

benches/settling.sp chains six conversions in one ngspice process a corner, with the load on throughout and the
sample phase cut to 0.5 us, as the inputs are constant. A first conversion ends at −0.35 Vref, the next two are
measured at +0.35 Vref and −0.35 Vref, and three ``cal`` conversions follow at Vid = ∓7.5 Vref/8.5 with force codes
1 and 14, the last two measured, for residues of ±Vref. Each measured conversion so follows one that ended at the
opposite extreme residue, and the input moves by nine codes or more between conversions. The normal-mode inputs sit
35 mV inside their code, beyond the ±30 mV that the offset rows allow, and the cal conversions carry the largest
steps. Each measured amplify phase runs on to 4 us, and its end gives the settled value. The run uses reltol 3e-5
and a 20 ns step ceiling, and reads its outputs on a 5 ns grid (doc/budget.rst). The post script voids a run whose
code or settled residue (5 % of Vref) is not the expected one (DR10), or whose common mode fails the checks of the
current bench, and compares the settling time to 0.05 % FS and the fitted τ with the prediction (DR11).

In the 0.3 us decision slot the summing nodes float and the OTA runs open loop. The bottom-plate switches leave
a signal-dependent charge on the summing nodes, and the output slews towards a rail, away from the coming
residue. So each amplify phase starts about 2.3 V (normal mode) or 2.6 V (cal) from its answer. The settling
prediction models this slewing.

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

Studies
-------

``make -C studies/stage_thresholds`` finds the stage's effective thresholds by bisection of a DC input, with the
stage's own ladder, clocks and strobe. Before the comparators' input gates were isolated from their plates at the
strobe, a comparator far from its threshold kicked the two taps it shares with the comparator on the mirrored
threshold, and thresholds 1, 3, 13 and 15 moved by 150 to 250 mV towards zero (tt, ss and ff). With the isolation switches the five thresholds lie within 0.9 mV of
their ideal values at the five corners (cells of commit 4f17b7f, 7 bisection steps over ±16 mV, a resolution of
0.125 mV). The predicted mean includes a kick term of −2.9 to +2.9 mV, larger than the measured shift and of the
other sign at threshold 3, so it stands as a bound.

``make -C studies/corners`` runs the shortest bench of each new block at the crossings of the process corners with
the passive corners, and at −40 °C, 85 °C, 3.0 V and 3.6 V (studies/corners/README.rst). It ran on the cells of
commit cfbf3f5, before the comparators' isolation switches, and has not been repeated since. No block stopped
working and none missed a binding row. The stage drew 18.3 to 19.3 uA, most at ff with the resistors low. At 85 °C the
loop's crossover was 12 % below its 27 °C prediction.
