# Cases for tests/test_count_edges.tcl: synthetic cosim waveforms with known answers.
# Times in microseconds. The rail is 0.5 V, OSC has a 1 us period and rises at
# every whole microsecond, TCLK has a 2 us period and rises at 110.5, 112.5, ...
# Each case: name, settings for the generator, the log's counter_count, and the
# expected outcome: a count_err value, "none" (runs, prints no count_err) or
# "fail" (exits non-zero).
#
# window 10.25 to 100.75 us: OSC is high when it opens and low when it closes, so
# it holds 90 rising edges (11 .. 100) and 91 falling edges: a swapped edge is off by one.
# pulse heights cycle by k mod 3 over the period index k; 0.2 V (40 % of the rail)
# must not count and 0.3 V (60 %) must, so with {0.5 0.3 0.2} the window holds 60.

set cases {
    {known_answer       {}                                      90  0}
    {count_high         {}                                      97  7}
    {count_low          {}                                      83  7}
    {factor_two         {}                                      180 90}
    {half_rail          {heights {0.5 0.3 0.2}}                 60  0}
    {fifty_edges        {win_end 60.75}                         50  0}
    {below_fifty        {win_end 59.75}                         49  none}
    {ck_dead            {ck dead}                               90  none}
    {clkb_dead          {clkb dead}                             90  none}
    {clk_dead           {clk dead}                              90  none}
    {ck_on_ring         {ck ring}                               90  none}
    {no_test_phase      {test_start 200 test_end 201}           90  fail}
    {window_shut        {win_start 200 win_end 201}             90  fail}
}
