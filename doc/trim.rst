Offset trim
===========

The first integrator's offset is removed by the 6-bit trim array, whose code moves the input-referred offset by one trim step per code, with zero at code 32. The production procedure searches the code in the real-number model of the modulator, through the sinc3 decimator, with the model carrying the offset and trim step measured on the part itself. The first integrator is then simulated at the code found to confirm the residual.

Search
------

The search (fortrim/trim.py) holds the modulator's input shorted and reads decimated words from a word source, ``read_words(code, count)``, whose state carries across code changes. It sets the six bits MSB first. For each bit it sets the bit, reads 19 words, drops the first three, which straddle the code change and the sinc3's memory, and keeps the bit if the mean of the other 16 is zero or negative. A higher code moves the mean up, as the trim array does.

A sign-only search ends on the code just below the zero crossing, which can be up to a whole step from the best code. The search therefore also reads the next code up with the same word count and keeps whichever of the two has the smaller mean magnitude. A part whose offset lies beyond either end of the range ends on code 0 or code 63. A word source that returns too few words, a word that is not an integer or lies beyond full scale, or a mean that is not finite stops the search with an error.

A word is the decimator's output less 2^20, so 2^20 is full scale (0.4 V differential) and one trim step of 0.25 mV is about 655 counts.

Model words
-----------

fortrim/trim_words.py runs the model (model/fortrim_dsm_model.sv) and the decimator (rtl/sinc3_dec.sv) in Icarus under the testbench model/trim_words_tb.sv. The testbench reads a schedule file of "code words" lines (``+schedule=FILE``), releases the decimator's reset two clocks after the start, prints every valid word as ``word SEGMENT CODE VALUE``, and changes the code after the last word of each segment. Icarus cannot be paused between two calls of the search, so every call reruns the whole code history from reset with the same seed and returns the words of the last segment. A search takes seven calls at most, and a run of all 64 codes takes a few seconds.

The search passes the offset (``+offset_v``) and the trim step (``+trim_step_v``) measured on transistors and leaves every other term of the model ideal: infinite gain, no slew limit or settling error, and no input noise. The block runs that give those terms would take the bench past its 10-minute budget.

Bench
-----

trim_search is a command bench (``python3 -m fortrim.trim_search``) that signoff runs once a mismatch sample. It lists int1, ota, bias, refdiv and clockgen as its cells, so the first integrator comes from $SIGNOFF_NETLIST and becomes the extraction once int1 has its layout key. Each run writes its decks from benches/trim_search.sp, which holds the int1_trim circuit with the code, temperature and supply as parameters, and includes $SIGNOFF_HEADER, so every deck keeps the run's mismatch seed. The offset is read as in int1_offset, from the slope of v1 over cycles 4, 6 and 8. Every deck prints the temperature that it ran at, which the bench checks.

The bench runs these steps in one sample:

1. It simulates int1 at codes 0 and 63 at 27 °C and 1.2 V. The trim step is their difference over 63, and the untrimmed offset (at code 32) follows.
2. It searches the code in the model with that offset and step.
3. It reads all 64 codes in the model, in one run that steps the code up from 0, to find the model's best code.
4. It simulates int1 at the code found at 27 °C and 1.2 V, at 0 °C and 70 °C (1.2 V), and at 1.08 V and 1.32 V (27 °C).

The seven transistor runs go one at a time, because signoff already runs the samples side by side. A run that stops, prints no offset or ran at the wrong temperature fails the sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - low_end_mv, high_end_mv
     - offset at codes 0 and 63, 27 °C and 1.2 V
   * - step_mv, untrimmed_mv
     - trim step, and the offset at code 32 that follows from the two ends
   * - trim_code, best_code
     - code found by the search, and the model's best of all 64 codes
   * - model_residual_mv
     - model residual magnitude at the code found
   * - search_error_mv
     - model residual at the code found less the model residual at its best code
   * - predicted_mv
     - offset at the code found, from the two ends and the step
   * - offset_nominal_mv, offset_cold_mv, offset_hot_mv, offset_low_mv, offset_high_mv
     - signed offset at the code found at each of the five conditions
   * - residual_mv
     - residual magnitude at 27 °C and 1.2 V
   * - residual_temp_mv
     - larger residual magnitude at 0 °C and 70 °C
   * - residual_supply_mv
     - larger residual magnitude at 1.08 V and 1.32 V
   * - drift_cold_mv, drift_hot_mv
     - offset at 0 °C and at 70 °C less that at 27 °C, at the code found
   * - cpu_s
     - CPU time of the sample's ngspice and Icarus runs

predicted_mv and offset_nominal_mv agree to within about 10 µV on the schematic, because the trim is linear and every deck carries the same mismatch draw. A larger difference points at the trim array or at the seed.

Results
-------

The figures below are from the schematic, made by ``signoff sim`` of trim_search at tt over samples 1 and 2, with the bench entry above added to the configuration, on commit ee6e52d. The model and decimator were the versions of that day. Every other term of the model was ideal.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed (mV)
     - Step (mV)
     - Code
     - residual_mv
     - residual_temp_mv
     - residual_supply_mv
     - search_error_mv
     - drift_cold_mv
     - drift_hot_mv
     - CPU (s)
   * - 1
     - +0.535
     - 0.2610
     - 30
     - 0.012
     - 0.690
     - 0.053
     - 0
     - +0.064
     - -0.703
     - 512
   * - 2
     - +0.291
     - 0.2606
     - 31
     - 0.037
     - 0.104
     - 0.073
     - 0
     - +0.016
     - +0.067
     - 514

Each of the seven ngspice runs of a sample took 65 s to 80 s of CPU time, with other simulations on the machine. Sample 1 drifts by -0.70 mV from 27 °C to 70 °C, outside the ±0.4 mV design target for the drift, while its trimmed residual at 70 °C still meets the specification's 1 mV.
