.. ============================================================================
.. bandwidth_high.rst    Attempts at the greatest-bandwidth row
.. ============================================================================

============================
Attempts at bandwidth_high
============================

The row asks the greatest loop bandwidth over every channel, with the band, pump and preset
codes that the logic picks at the corner, to stay at or under 4 MHz. Each figure is from
the ``model`` bench (model built from the corner's block runs, schematic transistor runs).

.. list-table:: Attempts
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - What was tried
     - Figure
     - Why it fell short
   * - 1
     - The logic's trim from two counts 100 mV apart and a third count at the secant's
       lock voltage (whole sign-off run of 811e270).
     - 4.492 MHz (typical), 4.464 MHz (slow), 3.493 MHz (fast).
     - The secant's gain stands off the gain at the lock voltage where a band's curve
       bends, so some pump codes come out high.
   * - 2
     - The trim's two counts centred on the code that a first short count predicts, with
       the judge at KVCO over +-10 mV (whole sign-off run of ee65bad).
     - 5.084 MHz (typical, I 4, F 52, pump code 6), 4.733 MHz (slow), 6.470 MHz (fast,
       I 4, F 19, pump code 9, KVCO 3.271 GHz/V).
     - The pair spans 100 mV, and on a band's steep part its gain stands well below KVCO
       at the lock voltage, so the pump code comes out high. Only 262 of 320 channels at
       typical and 231 at slow land within one code of the judge.
   * - 3
     - Settled tuning curves, and a local gain: two 512-cycle counts 32 codes (50 mV)
       apart, centred on the predicted lock code, where one count is under 3 % of the
       pair's difference. On a steep band the centre comes from the secant between the
       first count and the band's count at code 128, because the nominal gain
       overshoots there by about twice.
     - 3.928 MHz (typical, I 4, F 0, pump code 7), 3.648 MHz (slow), 3.484 MHz (fast),
       whole sign-off run of 3e08791. The trim's gain stands within 10 % of KVCO over
       +-10 mV for 99.1, 99.7 and 94.4 % of the 320 channels.
     - Met at every corner. The margin at typical is 1.8 %. A first version that used the
       secant over any first code 16 or more codes from code 128 gave 4.586 MHz at slow
       (I 0, F 13, pump code 23), because the band's 16-cycle count does not resolve a
       16-code rise on a flat band, and a threshold of 64 units gave 4.078 MHz at
       typical (``signoff sim`` of ``model``). The secant now needs a rise of 32 units.
   * - 4
     - Each integer channel's gain taken from its own charge law, the slope within 10 ps
       of the law's zero at its pump code and lock voltage, with the trim of attempt 3
       (``signoff sim`` of ``model`` at slow on b334649).
     - 4.100 MHz (slow, I 3, F 0, pump code 9).
     - The locked integer loop sees 1.09 to 1.19 times the DC current there, and the
       trim held ICP KVCO / N with the DC current.
   * - 5
     - The trim holds 2.5 uA GHz/V in integer mode and 2.875 in fractional mode (whole
       sign-off run of f71d84e).
     - 3.709 MHz (typical, I 4, F 0, pump code 5), 3.706 MHz (slow, I 1, F 0, pump code
       11), 3.484 MHz (fast, I 3, F 57).
     - Met at every corner, with 7 % margin at typical.
   * - 6
     - Loops entered by a switch of mode without a restart, which kept the last trim's
       codes (``signoff sim`` of ``model`` at slow on d80e29c, 635 switches).
     - 8.506 MHz (slow, I 4 integer entered from F 49, pump code 25).
     - The pump code held the other mode's ICP KVCO / N at another lock voltage.
   * - 7
     - A change of mode starts the search and trim again (``signoff sim`` of ``model`` at
       slow on f88d33e's bench, 85 switches).
     - 3.824 MHz (slow, I 0 integer entered from F 8, pump code 6).
     - Met at slow; typical and fast not run with the switches.
