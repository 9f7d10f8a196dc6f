# Known-answer OSC records for benches/runts.py. The input rests at -20 uV, ramps up to +20 uV from
# 100 ns to 900 ns, holds until 1000 ns and ramps back down by 1800 ns, so it moves 1 uV per 20 ns
# CLK period. OSC starts low and toggles between the rails at each time in edges (ns). Each bump
# [start, end, level] leaves the rail that OSC holds at start for level (a share of VDD) and comes
# back at end. Edges and bumps have straight 0.2 ns sides. Band figures are in uV.

[[case]]
name = "one_edge_each_way"
edges = [505.35, 1405.35]
bumps = []
osc_runts = 0
osc_runts_rising = 0
osc_runts_falling = 0
osc_transitions = 2
osc_band_rising_uv = 0.0
osc_band_falling_uv = 0.0

# A 1 ns dip to ground two periods before the true fall, so the high stretch after it is whole.
[[case]]
name = "runt_shorter_than_a_period"
edges = [505.35, 1365.35, 1366.35, 1405.35]
bumps = []
osc_runts = 1
osc_runts_rising = 0
osc_runts_falling = 1
osc_transitions = 4
osc_band_rising_uv = 0.0
osc_band_falling_uv = 2.0

# Full swing, but 1 ns short of a CLK period, beyond the 0.5 ns allowed for edge skew.
[[case]]
name = "pulse_a_nanosecond_short"
edges = [485.35, 505.35, 524.35, 1405.35]
bumps = []
osc_runts = 1
osc_runts_rising = 1
osc_runts_falling = 0
osc_transitions = 4
osc_band_rising_uv = 1.95
osc_band_falling_uv = 0.0

# One whole CLK period high, then low for one, then high for good: a clean non-monotonic decision.
[[case]]
name = "one_period_pulse"
edges = [485.35, 505.35, 525.35, 1405.35]
bumps = []
osc_runts = 0
osc_runts_rising = 0
osc_runts_falling = 0
osc_transitions = 4
osc_band_rising_uv = 2.0
osc_band_falling_uv = 0.0

# As OSC gave it at ff_hot with the master gate taken straight from q: the falling delay is 0.044 ns
# shorter than the rising one.
[[case]]
name = "one_period_pulse_with_edge_skew"
edges = [555.631, 575.587, 595.631, 1355.587]
bumps = []
osc_runts = 0
osc_runts_rising = 0
osc_runts_falling = 0
osc_transitions = 4
osc_band_rising_uv = 2.0
osc_band_falling_uv = 0.0

[[case]]
name = "dip_that_crosses_half_but_misses_the_low_band"
edges = [505.35, 1405.35]
bumps = [[1365.0, 1366.0, 0.35]]
osc_runts = 1
osc_runts_rising = 0
osc_runts_falling = 1
osc_transitions = 2
osc_band_rising_uv = 0.0
osc_band_falling_uv = 0.0

[[case]]
name = "dip_that_stays_above_half"
edges = [505.35, 1405.35]
bumps = [[1365.0, 1366.0, 0.6]]
osc_runts = 1
osc_runts_rising = 0
osc_runts_falling = 1
osc_transitions = 2
osc_band_rising_uv = 0.0
osc_band_falling_uv = 0.0

# Long as a clean pulse, but it never reaches the high band.
[[case]]
name = "long_bump_short_of_the_high_band"
edges = [505.35, 1405.35]
bumps = [[445.0, 485.0, 0.7]]
osc_runts = 1
osc_runts_rising = 1
osc_runts_falling = 0
osc_transitions = 2
osc_band_rising_uv = 0.0
osc_band_falling_uv = 0.0

# Bands of 4 uV on the rising ramp and 2 uV on the falling one, and the other way round.
[[case]]
name = "wider_band_rising"
edges = [445.35, 485.35, 525.35, 1385.35, 1405.35, 1425.35]
bumps = []
osc_runts = 0
osc_runts_rising = 0
osc_runts_falling = 0
osc_transitions = 6
osc_band_rising_uv = 4.0
osc_band_falling_uv = 2.0

[[case]]
name = "wider_band_falling"
edges = [485.35, 505.35, 525.35, 1365.35, 1405.35, 1445.35]
bumps = []
osc_runts = 0
osc_runts_rising = 0
osc_runts_falling = 0
osc_transitions = 6
osc_band_rising_uv = 2.0
osc_band_falling_uv = 4.0
