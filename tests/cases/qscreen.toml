# Known-answer records for benches/qscreen.py, shortened: each segment lasts `length` seconds and
# runs at the frequency given for it, its amplitude settling from the last segment's with time
# constant tau. In the start record CLK runs from clock_on to the end. The filter segment is at rest,
# and the segment after it starts again from 0.01 V.

length = 32e-6
first_start = 2e-6
clock_on = 4e-6
tau = 1.0e-6

# setting, case, frequency in Hz, amplitude in V
[start]
segments = [
    ["s2", "nominal", 0.672e6, 0.53],
]

[raised]
segments = [
    ["s2", "nominal", 0.672e6, 0.53],
    ["s1", "nominal", 0.970e6, 0.36],
    ["s2", "rq_high", 0.703e6, 0.56],
    ["s1", "r3_low", 1.084e6, 0.36],
    ["s2", "r3_low", 0.832e6, 0.54],
    ["s1", "c1_high", 0.885e6, 0.36],
    ["s2", "c1_high", 0.655e6, 0.64],
    ["s1", "r2_low", 1.084e6, 0.36],
    ["s2", "r2_low", 0.820e6, 0.55],
]

[lowered]
segments = [
    ["s2", "nominal", 0.672e6, 0.53],
    ["s1", "nominal", 0.970e6, 0.36],
    ["s2", "rq_low", 0.634e6, 0.50],
    ["s1", "c1_low", 1.078e6, 0.36],
    ["s2", "c1_low", 0.665e6, 0.37],
    ["s1", "c2_high", 0.885e6, 0.36],
    ["s2", "c2_high", 0.575e6, 0.48],
    ["filter", "rest", 0.0, 0.0],
    ["s2", "c2_low", 0.600e6, 0.40],
]
