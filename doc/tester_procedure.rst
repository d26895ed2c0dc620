Tester procedure
================

The test mode of pearc counts the clock against the tester clock, so that the production tester can choose the trim code without measuring the clock itself. While test_en is high, clk_out reaches the test mode as clk_test. A twisted ring of two flip-flops divides it by 4 into clk_div, tck is synchronised into that domain by two flip-flops, and each rising edge of tck found there latches into count the number of clk_div cycles since the one before. count is therefore within one of f·T_tck/4, where f is the clock frequency and T_tck the period of tck. It saturates at 65535.

Ports
-----

=========== ========= =============================================================================================
Port        Direction Function
=========== ========= =============================================================================================
test_en     input     test mode on; while it is low, clk_test stops and the test mode is cleared
rst_n       input     asynchronous clear of the test mode, active low
tck         input     tester clock, 10 MHz at most; one period is one counting window
trim[4:0]   input     trim code; a higher code lowers the frequency
count       output    clk_div cycles in the last whole window, 16 bits, saturating at 65535
count_valid output    high once a whole window has been latched since rst_n or test_en rose
=========== ========= =============================================================================================

Timing of a reading
-------------------

count changes a few clk_div cycles after a rising edge of tck and then holds until the next one. The tester acts on the falling edges of tck, where count has long settled. A window in progress when the code changes mixes two frequencies, so the tester reads count two windows after each change: it sets the code at a falling edge, lets the window in progress close at the next rising edge and one whole window pass at the new code, and reads at the falling edge after the second rising edge. Each reading therefore takes two periods of tck.

After rst_n or test_en rises, count_valid stays low until a whole window has been counted, and the first window opens on a rising edge of tck that the synchroniser finds after the release. A release while tck is high is not taken for a rising edge, so no part of a window is ever reported.

============================== ========================== ==============================================
Item                           Value                      Reason
============================== ========================== ==============================================
tck in production              100 kHz, 50% duty cycle     about 1000 counts, so one count is 0.1%
tck at most                    10 MHz                     each phase spans two clk_div periods at code 31
                                                          at the slow corner (DR-8 of the design review)
target count                   1000                       400 MHz × 10 us / 4
accepted counts                981 to 1019                within 2% of 400 MHz with one count of error
one reading                    2 periods of tck, 20 us
readings                       at most 6
whole procedure                at most 120 us
============================== ========================== ==============================================

Steps
-----

1. Hold rst_n low, raise en and set trim to 16.
2. At a falling edge of tck, raise test_en and release rst_n. The code is now 16.
3. Read count at the second falling edge after that, and keep it as the reading of code 16. count_valid must be high at every reading.
4. Search from the most significant bit. Start from a code of 0. For each bit from 16 down to 1, take the code with that bit added. If it has not been read, set it at the falling edge where the last reading was taken and read it two periods later. If its count is at least 1000, keep the bit.
5. Read the code that the search found and the code above it, each where it has not been read yet. The search keeps a bit only where the count is at or above the target, so the code found is the highest one at or above 400 MHz and the code above it is below.
6. Of the two, take the code whose count is nearest to 1000, and the lower code where both are equally near.
7. Set that code. If its count lies between 981 and 1019, the part passes trim and the code is the one to program. Otherwise no code brings the part within 2% of 400 MHz, and the tester fails the part and programs nothing.

If count_valid is low at any reading, the test mode itself has failed, and the tester fails the part.

The search moves to a lower code, and so to a higher frequency, only when the count is below the target, so the test mode never sees much more than 600 MHz although code 0 at the fast corner exceeds the 700 MHz that count is specified to follow (DR-10 of the design review). The five codes of the search and at most one more make six readings.

Verification
------------

The logic bench (testmode_bench) runs these steps against the real-number model at 100 kHz tck, over parts at the three corners, parts whose 400 MHz falls midway between two adjacent codes (among them codes 15 and 16), and two parts just beyond the ends of the array, which the procedure must fail. It checks each reading against the model's frequency at that code and records the figures below.

=============================== ====================================================================================
Figure                          Meaning
=============================== ====================================================================================
testmode_bench.failures         checks of the test mode that failed, and parts beyond the array that passed trim
testmode_bench.trim_error_pct   largest distance from 400 MHz, in percent, at the chosen code, over the parts that a
                                code can trim
testmode_bench.highest_mhz      highest clock frequency at any code that the procedure read
=============================== ====================================================================================
