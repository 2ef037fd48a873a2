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
code. The nominal table steps by 512 LSB, one Vref, and the 13-bit output LSB is a back-end LSB over 8.5.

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

``Stage.from_normal_mode`` reads ``err_v`` and ``memory_v`` from normal-mode conversions of the stage, each code
after a reference code k0 and k0 after each code (``doc/conversions.rst``). The step heights only build the
correction table and never stand in for the normal-mode errors. A coherent record is treated as periodic, so the
first conversion follows the last one.

Spectrum and linearity
----------------------

``spectrum.analyse`` takes a coherent record of N samples with a prime number of cycles coprime to N. It refuses a
record of fewer than 4096 samples, a cycle count that is not prime, and an amplitude above full scale, and states
the amplitude in dBFS. The window is rectangular and the DC bin is left out. SNR, SNDR, THD and SFDR are in dB.
THD sums harmonics 2 to 9, each folded into the first Nyquist zone, and skips a harmonic that lands on DC or on the
signal bin. ENOB is (SNDR - 1.76) / 6.02 without a correction to full scale.

``linearity.sine_histogram`` and ``linearity.ramp_histogram`` give DNL and INL in LSB against the arcsine or the
uniform code density, with the end codes dropped. A code without hits reads DNL -1. A record with fewer than 20
expected hits in any judged code is refused.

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
   * - stage gain 1 % low, nominal weights
     - 15 groups of missing codes and an INL step at each code boundary
     - as expected, removed by calibrated weights

A record of 4096 samples holds too few independent quantization errors for the 13.00 bit figure: the ideal
13-bit quantizer reads 12.96 bit at full scale and at -0.1 dBFS with 4096 samples. The ENOB record of the
enob_calibrated row therefore either carries about 0.04 bit less than the plan's arithmetic or uses a longer
record.

Runs
----

Both commands below ran at commit 717a74d in about 3 s each.

``python -m klamdacsizer.behav fft --out build/behav`` converts 4096 samples of a 127-cycle sine at -0.5 dBFS with
the nominal stage and 120 uV rms input noise, and takes DNL and INL from a histogram of 2^20 samples.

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
     - +0.13 / -0.15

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
     - 1.44
     - 4.4

The THD differs most. A 15-step sawtooth puts little of its power into harmonics 2 to 9, and the reference's
word length and gain error are not stated. Its calibrated ENOB of 13.9 bit exceeds 13 bits, which suggests a
longer output word than ours.
