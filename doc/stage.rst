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
