Behavioural pipeline
====================

The behavioural pipeline is the model that every ENOB figure of the project rests on. It holds the first stage
as a transfer function in front of an ideal 10-bit back end, converts a coherent sine, and reads the spectrum and
the code histogram. It lives in ``klamdacsizer/behav`` and needs numpy and matplotlib only.

Stage model
-----------

For a differential input Vid, thermometer code k (the number of thresholds below Vid) and the code p of the
conversion before, the residue is

   Vod = G (Vid + n - (k - 7.5) Vref / 8.5) + err(k) + memory(p)

where n is the input-referred noise, drawn from a seeded generator. Threshold k sits at (k - 8) Vref / 8.5 plus its
own offset. The back end quantizes Vod over plus and minus Vref in 1024 steps and clips at the ends. The output
code adds the correction table of code k, the sum of the step heights H_1 to H_k in back-end LSB, to the back-end
code. The nominal table steps by 512 LSB, one Vref, and the 13-bit output LSB is a back-end LSB over 8.5. The
table is rounded to ``fraction_bits`` bits below the output LSB, and the output word keeps them (see below).

.. list-table:: Fields of ``pipeline.Stage``
   :header-rows: 1

   * - Field
     - Meaning
     - Default
   * - ``vref_v``
     - differential reference, V
     - 2.0
   * - ``gain``
     - interstage gain G
     - 8.5
   * - ``err_v``
     - residue error of each code 0 to 15 after the reference code, V
     - zero
   * - ``memory_v``
     - error that each code leaves on the conversion after it, V
     - zero
   * - ``offset_v``
     - offset of each threshold 1 to 15, V
     - zero
   * - ``noise_vrms``
     - input-referred noise, V rms differential
     - zero
   * - ``weights_lsb``
     - step heights H_1 to H_15 of the correction table, back-end LSB
     - 512 each
   * - ``fraction_bits``
     - bits of the output LSB that the correction table keeps, 0 to 16
     - 0

``Stage.from_normal_mode`` reads ``err_v`` and ``memory_v`` from normal-mode conversions of the stage, each code
after a reference code k0 and k0 after each code (``doc/conversions.rst``). The step heights only build the
correction table and never stand in for the normal-mode errors. ``Stage.from_units`` builds the gain and
``err_v`` of a stage from its 17 unit capacitors, the 15 DAC units and the two feedback units, and
``Stage.exact_weights_lsb`` gives the step heights that join the corrected transfer at each threshold. A coherent
record is treated as periodic, so the first conversion follows the last one.

Spectrum and linearity
----------------------

``spectrum.analyse`` takes a coherent record of N samples with a prime number of cycles coprime to N. It refuses a
record of fewer than 4096 samples, a cycle count that is not prime, and an amplitude above full scale, and states
the amplitude in dBFS. The window is rectangular and the DC bin is left out. SNR, SNDR, THD and SFDR are in dB.
THD sums harmonics 2 to 9, each folded into the first Nyquist zone, and skips a harmonic that lands on DC or on the
signal bin. ENOB is (SNDR - 1.76) / 6.02 without a correction to full scale.

``linearity.sine_histogram`` fits the amplitude and offset of the sine from the record and never takes them as
stated. It judges the codes between the lowest and the highest code hit, without codes 0 and 2^bits - 1. The
fraction C of the samples below a transition places the transition at offset - amplitude cos(pi C), and the
amplitude and offset are the least-squares fit of these levels to the ideal transitions. The DNL of a code is its
width between the fitted transitions less one LSB, and its INL is the distance of its lower transition from the
ideal level, so the INL is taken against the fitted line. The fit uses every transition rather than those of the
end codes alone, because the end transitions lie next to the turning points of the sine, where input noise moves
them most. A judged end code without hits is refused, since a stray code apart from the sine would place the end
transition there and read every code in between as missing.

``linearity.ramp_histogram`` takes a ramp that overdrives both ends and gives DNL against the uniform code density
and INL against the line through the end points. Both histograms drop codes 0 and 2^bits - 1, read a code without
hits as DNL -1, and refuse a record whose least likely judged code expects fewer than 20 hits.

Fraction bits of the correction table
-------------------------------------

The correction table keeps ``fraction_bits`` bits below the output LSB, and the output word grows by as many
bits, so a 13-bit converter whose table keeps 3 fraction bits gives 16-bit words. The back-end code is whole, so a
sum rounded back to whole output codes would lose what the table kept. The nominal stage has heights of 512 LSB exactly and loses nothing to rounding. A stage with mismatched
units has heights that are not whole, and its table then loses ENOB when it is rounded.

``python -m klamdacsizer.behav fraction-bits`` draws 20 stages from the specification's unit sigma of 0.1 %, with
one set of 17 units standing for both sides. Each table is built from its stage's exact heights, and each stage
converts 4096 samples of a 127-cycle sine at -0.5 dBFS with 120 uV rms of input noise. Draw d takes its units from
numpy's ``default_rng((d, 1))`` and its noise from ``default_rng(d)``, for d from 1 to 20. The cost is the loss
against the same draw with 16 fraction bits, which stands for the exact table. The figures are from commit
8f2af34.

.. list-table:: ENOB against the fraction bits of the correction table, 20 draws
   :header-rows: 1

   * - Fraction bits
     - ENOB mean (bit)
     - ENOB least / greatest (bit)
     - Cost mean (bit)
     - Cost least / greatest (bit)
   * - 0
     - 12.187
     - 12.069 / 12.296
     - 0.297
     - 0.169 / 0.423
   * - 1
     - 12.412
     - 12.355 / 12.458
     - 0.073
     - 0.039 / 0.111
   * - 2
     - 12.462
     - 12.442 / 12.475
     - 0.023
     - 0.015 / 0.035
   * - 3
     - 12.480
     - 12.463 / 12.495
     - 0.005
     - 0.001 / 0.010
   * - 4
     - 12.483
     - 12.463 / 12.499
     - 0.001
     - 0.000 / 0.003
   * - 5
     - 12.484
     - 12.465 / 12.501
     - 0.000
     - -0.001 / 0.002
   * - 6
     - 12.484
     - 12.465 / 12.501
     - 0.000
     - 0.000 / 0.001
   * - 16
     - 12.485
     - 12.465 / 12.501
     - 0
     - 0 / 0

A table rounded to whole output LSB costs 0.30 bit on average. Without input noise (``--noise-uvrms 0``, same
draws and commit) the cost at 0 fraction bits is 0.304 to 0.615 bit, 0.476 bit on average. From 4 fraction bits
on, the mean ENOB lies within 0.002 bit of the exact table's, and a single draw can read up to 0.001 bit above it.

Second opinions
---------------

``tests/test_behav.py`` holds the one-point checks of the code.

.. list-table::
   :header-rows: 1

   * - Check
     - Expected
     - Result
   * - ideal 13-bit quantizer, full-scale sine, 65536 samples
     - 13.00 bit
     - 13.00 bit
   * - ideal 13-bit quantizer, -0.1 dBFS, 65536 samples
     - 12.98 bit
     - 12.98 bit
   * - ramp with one planted wide code and one narrow code
     - DNL +0.5 and -0.5 LSB at those codes, INL step after them
     - exact by ramp, within 0.05 LSB by sine histogram
   * - sine histogram of an ideal quantizer, amplitude 0.5 % off the stated -0.5 dBFS, 2^20 samples
     - no missing codes, DNL and INL zero
     - no missing codes, amplitude within 0.01 LSB, DNL below 0.03 LSB and INL below 0.015 LSB
   * - sine histogram, code 3000 missing and every code above it one LSB lower
     - code 3000 missing, INL step of -1 LSB after it, INL +0.44 / -0.56 LSB against the fitted line
     - as expected, DNL within 0.03 LSB and INL within 0.015 LSB of the quantizer's own transitions
   * - stage gain 1 % low, nominal weights
     - 15 groups of missing codes and an INL step at each code boundary
     - as expected, removed by calibrated weights
   * - mismatched units, table of exact heights with 16 fraction bits
     - a straight transfer
     - within 0.52 LSB of a straight line, more than 1 LSB off with nominal weights

Short records
-------------

A record of 4096 samples reads the ENOB of an ideal quantizer to about 0.01 bit, and the figure depends on the
phase of the sine. ``python -m klamdacsizer.behav phases --amplitude-dbfs A`` converts 200 such records on the
ideal 13-bit quantizer, at phases drawn from numpy's ``default_rng(1)``. The figures are from commit 8f2af34.

.. list-table:: ENOB of 4096-sample records over 200 phases
   :header-rows: 1

   * - Amplitude (dBFS)
     - 13 + A / 6.02 (bit)
     - Mean (bit)
     - Standard deviation (bit)
     - Least / greatest (bit)
   * - 0
     - 13.000
     - 12.998
     - 0.013
     - 12.962 / 13.018
   * - -0.1
     - 12.983
     - 12.981
     - 0.013
     - 12.961 / 13.008
   * - -0.5
     - 12.917
     - 12.919
     - 0.009
     - 12.904 / 12.938

At -0.5 dBFS the mean reads 0.002 bit above 13 - 0.5 / 6.02. At the same amplitude, 200 records of 65536
samples (``--samples 65536``) read the same mean with a standard deviation of 0.0004 bit, so the excess comes with
the amplitude and not with the record's length. The ENOB record of the enob_calibrated row therefore needs no correction for its length, and its
phase moves it by about 0.01 bit.

Runs
----

Both commands below ran at commit 8f2af34, in about 3 s and 1 s.

``python -m klamdacsizer.behav fft --out build/behav`` converts 4096 samples of a 127-cycle sine at -0.5 dBFS with
the nominal stage and 120 uV rms input noise, and takes DNL and INL from a histogram of 2^20 samples. The noise of
the FFT record is drawn with seed 1 and that of the histogram record with seed 2.

.. list-table::
   :header-rows: 1

   * - SNR (dB)
     - SNDR (dB)
     - ENOB (bit)
     - THD (dB)
     - SFDR (dB)
     - DNL (LSB)
     - INL (LSB)
   * - 76.90
     - 76.89
     - 12.48
     - -104.2
     - 101.0
     - +0.26 / -0.19
     - +0.14 / -0.15

``python -m klamdacsizer.behav reference`` runs the stage-gain error case of *Pipeline ADC digital
self-calibration algorithm* (Gunma University, 2008), section "Simulation", without calibration or noise, as a
first point of comparison. The paper does not give its gain error, so the command takes G 0.5 % low (8.4575), the
side that a finite OTA gain errs to.

.. list-table::
   :header-rows: 1

   * - Figure
     - This model
     - Reference, no calibration
   * - SNR (dB)
     - 71.39
     - 73.2
   * - ENOB (bit)
     - 11.56
     - 11.2
   * - THD (dB)
     - -92.2
     - -71.6
   * - DNL (LSB)
     - 1.00 (30 missing codes)
     - 1.0
   * - INL (LSB)
     - 1.32
     - 4.4

The THD differs most. A 15-step sawtooth puts little of its power into harmonics 2 to 9, and the reference's
word length and gain error are not stated. Its calibrated ENOB of 13.9 bit exceeds 13 bits, which suggests a
longer output word than ours.
