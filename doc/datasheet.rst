fortrim_deltasigma datasheet
============================

fortrim_deltasigma is a fully differential, second-order switched-capacitor delta-sigma modulator for the always-on sensor ADC of a microcontroller on IHP SG13G2. It converts a 250 Hz band at a 64 kHz clock (oversampling ratio 128) into a 1-bit stream, on about 0.44 µA of analog current at the typical corner (437.5 nA in modulator_dc, run T, extracted int1 and OTA). Two delaying integrators form a Boser-Wooley loop with a noise transfer function of (1 - z^-1)^2. The first integrator runs on an adaptive-bias, slew-boosted folded-cascode OTA in weak inversion: two offset-sized pairs on its inputs add tail, sink and load current only when a phase change kicks the virtual ground, and a current-summing common-mode feedback holds the outputs at 0.6 V. A 6-bit capacitor trim on the first integrator removes the input offset in steps of about 0.26 mV, and a sinc3 decimator by 128 turns the bitstream into 22-bit words.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted layout. The first integrator and its OTA are drawn (layout/int1.tcl, layout/ota.tcl), and every row on them is judged on their extraction. The bias, comparator, clock generator, divider and the second integrator's capacitors are schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
     - analog and clock supply
   * - inp, inn
     - input
     - 0.6 V common mode, ±0.4 V differential full scale
     - differential input, driven through 10 kΩ each
   * - vrefp, vrefn
     - input
     - 0.8 V and 0.4 V
     - references, which also feed the internal divider (about 1.3 µA, not counted as analog current)
   * - clk
     - input
     - vss to vdd, 64 kHz, 50 % duty
     - phase 1 while high; the comparator decides at its rising edge
   * - t0 to t5
     - input
     - static, vss or vdd
     - trim code, t0 the LSB; code 32 is the untrimmed middle
   * - y
     - output
     - vss to vdd
     - bitstream, high for +1, changes only at the rising edge of clk

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 °C
     - 27 °C
     - 70 °C
   * - Clock
     -
     - 64 kHz
     -
   * - Input source impedance
     -
     - 10 kΩ each side
     -

The corners are tt (1.2 V, 27 °C, typical passives), slow (ss, 1.08 V, 0 °C, wcs passives) and fast (ff, 1.32 V, 70 °C, bcs passives).

Results
-------

Min and max are taken over the three corners, and over the ten fixed mismatch samples where a row has them; typ is the typical corner without mismatch. Run T is the whole of CI on commit b9b7c32 (``bash .ci/run`` in a clean clone). An open row is unmet and listed, with its cause and its attempts, in signoff/pending and doc/failures.rst.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Status
     - Run
   * - DC mean error at half scale, 256 cycles
     - 1 % FS at tt, 2 % FS
     - 0.00
     - 0.00
     - 0.00
     - met
     - modulator_dc (T), extracted int1
   * - Analog supply current
     - 500 nA at tt
     - 298.2
     - 437.5
     - 897.0
     - met
     - modulator_dc (T), extracted int1
   * - Model against transistors, 256-cycle mean
     - 1 % FS
     - 0.00
     - 0.78
     - 0.78
     - met
     - modulator_dc (T), model and extracted
   * - SNDR at -6 dBFS in 250 Hz, slow corner
     - 68 dB (76 dB stretch)
     - 
     - 72.23
     - 
     - met, stretch missed
     - model_sndr (T), model
   * - Peak SNDR, -5 dBFS
     - 
     - 72.92 (tt)
     - 72.92 (tt)
     - 73.08 (slow)
     - printed
     - make sndr-sweep on bb9d2fd, model
   * - Settling of a 200 mV step to 1 mV of its value at the end of phase 2
     - 7 µs
     - 2.73
     - 4.31
     - 5.83
     - met
     - int1_step (T), extracted
   * - OTA DC gain, worst of stages and phases
     - 50 dB
     - 62.1
     - 65.4
     - 66.2
     - met
     - ota_ac (T), extracted
   * - OTA phase margin, worst
     - 60°
     - 75.6
     - 75.8
     - 76.7
     - met
     - ota_ac (T), extracted
   * - OTA common-mode phase margin, worst
     - 60°
     - 80.4
     - 82.9
     - 82.9
     - met
     - ota_ac (T), extracted
   * - Bias start-up and restart, ib1 1 ms after
     - 5 nA
     - 6.70
     - 9.96
     - 18.4
     - met
     - bias_start (T), schematic
   * - Untrimmed input offset, 10 samples at tt
     - ±6 mV
     - -1.86
     - 
     - +3.68
     - met
     - int1_offset (T), extracted
   * - Untrimmed offset without mismatch (project)
     - ±0.3 mV
     - 
     - 0.121
     - 
     - met
     - int1_offset (T), extracted
   * - Trimmed offset at 27 °C, 1.2 V, 10 samples
     - 0.3 mV (0.2 mV stretch)
     - 0.007
     - 0.116 (mean)
     - 0.234
     - met, stretch missed
     - trim_search (T), extracted
   * - Trimmed offset at 0 °C and 70 °C
     - 1 mV
     - 0.093
     - 0.216 (mean)
     - 0.349
     - met
     - trim_search (T), extracted
   * - Trimmed offset at 1.08 V and 1.32 V
     - 1 mV
     - 0.092
     - 0.339 (mean)
     - 0.679
     - met
     - trim_search (T), extracted
   * - Trim search error against the best code
     - 0.125 mV
     - 0
     - 0
     - 0
     - met
     - trim_search (T), model
   * - Trim step (project)
     - 0.225 to 0.275 mV
     - 0.259
     - 0.261
     - 0.265
     - met
     - int1_trim and trim_search (T), extracted
   * - Input noise in 250 Hz, estimate from .noise (project)
     - 40 µV at slow
     - 
     - 38.9 (slow)
     - 
     - met
     - int1_noise (T), extracted
   * - Output common-mode error at 0.27 V (project)
     - ±20 mV
     - -5.8
     - 8.6
     - 8.6
     - met
     - ota_cm (T), extracted
   * - Boost delay after a kick (project)
     - 1 µs
     - 0.53
     - 1.12
     - 2.05
     - open
     - int1_step (T), extracted
   * - Resting tail over 5 ib1, 10 samples at tt and fast (project)
     - 1.1
     - 0.968
     - 1.045
     - 1.168
     - open
     - int1_step (T), extracted
   * - Boost share of the resting tail, with samples (project)
     - 0.05
     - 0.00001
     - 0.0004
     - 0.023
     - met
     - int1_step (T), extracted
   * - ib1 in the 0.1 V brown-out (project)
     - 0.1 nA
     - 0.000015
     - 0.00036
     - 0.024
     - met
     - bias_start (T), schematic
   * - Comparator decision on 1 mV (project)
     - 100 ns
     - 0.76
     - 1.13
     - 2.08
     - met
     - comparator_tran (T), schematic
   * - Clock non-overlap (project)
     - 10 ns
     - 21.6
     - 31.0
     - 44.9
     - met
     - clockgen_tran (T), schematic
   * - Decimator bench failures and unknown outputs
     - 0
     - 
     - 0, 0
     - 
     - met
     - decimator_tb (T), RTL
   * - Decimator setup and hold slack, slow and fast, 5 % derate
     - 0 ns
     - 0.174 (hold, fast)
     - 
     - 4686 (setup, fast)
     - met
     - decimator_flow (T), routed
   * - Decimator route violations
     - 0
     - 
     - 0
     - 
     - met
     - decimator_flow (T), routed

Analog current
--------------

The analog current is the modulator's supply current averaged over the 256 measured cycles of modulator_dc (run T, extracted int1 and OTA), which counts the bias, both OTAs, the comparator and the clock generator with the switches it drives, but not the references or their divider.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Analog current
     - Limit
   * - slow (ss, 0 °C)
     - 1.08 V
     - 298.2 nA
     -
   * - tt (27 °C)
     - 1.2 V
     - 437.5 nA
     - 500 nA
   * - fast (ff, 70 °C)
     - 1.32 V
     - 897.0 nA
     -

The spread follows the bias cell, whose current is PTAT over an rhigh resistor, so ib1 is 6.7 nA at the slow corner, 10.0 nA at tt and 18.4 nA at the fast corner (bias_start, run T). At the fast corner the leakage of the short switch and boost devices at 70 °C and the clock generator's faster edges add to that (the clock generator draws 19 nA, 26 nA and 60 nA at the three corners in clockgen_tran, run T). At tt the OTAs draw 214.6 nA (OTA1) and 108.4 nA (OTA2) at their operating points on the extraction (ota_ac, run T), the bias cell 35 nA, the clock generator 26 nA and the comparator 3.4 nA (run T), and the rest is the switched wiring of the drawn integrator and the boost at each kick. The review of the whole circuit read 211 nA, 328 nA and 749 nA on the schematic, before the detector and common-mode sense currents were raised for the drawn cell (doc/architecture.rst).

Figure of merit
---------------

With the model's SNDR at -6 dBFS at the slow corner (72.23 dB, model_sndr in run T) and the analog power at tt (437.5 nA at 1.2 V, 525 nW, modulator_dc in run T), the figure of merit SNDR + 10·log10(BW/P) is 159.0 dB for a 250 Hz band. The SNDR is a model figure, and its noise is an estimate from .noise runs of the extracted first integrator.

Curves
------

Each plot is drawn by ``python3 -m fortrim.plots`` from the run named in its caption, and ``make plots`` reruns those runs and redraws all four. The four below come from ``make plots`` on commit bb9d2fd, the cells of run T.

.. image:: spectrum_m6dbfs.png

Model spectrum of the bitstream at -6 dBFS at the slow corner, from block runs of the extracted int1 and OTA (``make sndr-sweep``), a Hann window over 16,384 cycles. The noise shaping rises at 40 dB a decade above the band.

.. image:: sndr_vs_level.png

Model SNDR in 250 Hz against input level at tt and at the slow corner (``make sndr-sweep``, block runs of the extracted int1 and OTA). The SNDR peaks at 72.9 dB (tt) and 73.1 dB (slow) at -5 dBFS and falls to 46.0 dB (tt) and 47.4 dB (slow) at 0 dBFS, where the second integrator clips. It reaches 0 dB near -79 dBFS.

.. image:: trim_curve.png

Input offset of the extracted int1 against trim code at tt without mismatch (``make trim-curve``), with a fitted line: 0.263 mV a code, and at most 0.110 mV from the line, from -8.38 mV at code 0 to +8.09 mV at code 63.

.. image:: settling.png

Extracted int1 at the slow corner (``make step-waves``): the differential output step of cycle 4 with its 1 mV band around the output 100 ns before the end of phase 2, reached 5.82 µs after the kick, and the OTA1 tail current of the tail mirror and the boost devices over the kicked phase.

.. image:: int1.png

Layout of the first integrator (layout/int1.tcl, ``make layout``), 923.5 µm by 190.4 µm, with its OTA at the left end, then Cf1, the right-plate switches, Cs1, the input and reference switches, Ca and the two trim arrays.


Trim
----

The production trim shorts the input, reads decimated words from the model carrying the part's offset and trim step, and sets the six bits MSB first from the sign of the mean of 16 words, dropping the three words after each code change. It then measures the next code up and keeps the code with the smaller mean. The offset and step come from the part itself, from int1 at codes 0 and 63 at 27 °C and 1.2 V. The first integrator is then simulated at the code found at 27 °C and 1.2 V, at both temperature ends and at both supply ends. doc/trim.rst describes the procedure and its bench.

Decimator
---------

rtl/sinc3_dec.sv is a sinc3 decimator by 128 with 22-bit registers. It samples y on the falling edge of clk, in the middle of the period in which y is valid, takes the bit as 0 or 1, and outputs the word minus 2^20 in two's complement (±2^20 at full scale) with a one-clock valid strobe every 128 clocks. The first three words after a reset or a change of input are transient. Its ports are unsigned, and the word is read as two's complement.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Function
   * - clk
     - 1
     - modulator clock, every register on its falling edge
   * - rst_n
     - 1
     - asynchronous reset, active low
   * - y
     - 1
     - modulator bit
   * - word
     - 22
     - output word, two's complement
   * - valid
     - 1
     - one-clock strobe with each new word
