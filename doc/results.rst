Results
=======

Every figure here comes from the schematic (no block is drawn, the model is
not built), from ``signoff run signoff/kawa_boost.toml`` in CI run 4fbe635
(``.ci/run`` on a clean clone, 32 minutes on eight cores). The table of rows is
in ``README.md``; the rows still open stand in ``signoff/pending``.

Doubler core (core bench, pump every half-cycle, 51 uA, no regulation)
------------------------------------------------------------------------

========================  =========  =========  =========
Figure                    ss         tt         ff
========================  =========  =========  =========
open-loop V+ (V)          3.355      3.854      4.273
VMID (V)                  1.973      2.217      2.443
least refill overdrive    0.188 V    0.390 V    0.587 V
reverse charge per event  2.1 %      5.3 %      8.7 %
stress ratio              1.51       1.57       1.58
worst forward bias (V)    0.151      0.144      0.146
efficiency (%)            62.3       59.4       52.4
========================  =========  =========  =========

Comparator (comparator bench)
-----------------------------

========================  =========  =========  ==========================
Figure                    ss         tt         ff
========================  =========  =========  ==========================
offset at code 100000     0.76 mV    1.08 mV    1.13 mV
trip at code 000000       -17.8 mV   -21.1 mV   -27.1 mV
trip at code 111111       18.3 mV    22.3 mV    search failed (-486 mV)
LSB                       0.573 mV   0.690 mV   not valid (-7.28 mV)
decision for 0.35 mV      17.5 ns    14.6 ns    15.8 ns
supply current            0.73 uA    0.92 uA    1.47 uA
========================  =========  =========  ==========================

Whole circuit
-------------

Regulation, calsar as RTL in co-simulation, from near-regulated states, window
from the first to the last pump event after 12 us:

====================  ==========  ==========  ==========  ==========
Run                   V+ mean     ripple      stress      fwd bias
====================  ==========  ==========  ==========  ==========
tt, 50 uA             3.036 V     72.9 mV     1.88        0.267 V
ff, 0 uA              3.013 V     32.6 mV     1.78        0.250 V
ff, 25 uA             3.018 V     49.9 mV     1.84        0.257 V
ff, 50 uA             3.020 V     64.1 mV     1.84        0.257 V
====================  ==========  ==========  ==========  ==========

Efficiency at tt and 50 uA: 60.6 %. At tt and ss with no load the pump made
no event between 12 and 60 us, so those runs give no window. The runs at tt
25 uA, ss 25 uA and ss 50 uA stopped with "timestep too small" between 9.5
and 12.5 us (``doc/failures/numerics.rst``).

Step, calsar as RTL: lowest cycle-averaged V+ after 0 to 50 uA and highest
after 50 to 0 uA, 2.995 and 3.029 V at tt, 2.990 and 3.023 V at ff; the ss run
stopped at 15.1 us.

Start-up, calsar as kit cells: cut off at the 12-minute limit at tt and ff;
at ss calibration ended at 16.5 us and the run stopped at 16.9 us.

Offset, comparator with calsar as RTL, 40 mismatch samples at ss: 25 ran to the
end and all calibrated to within 2.9 mV (largest -2.82 mV); 15 stopped with
"timestep too small".
