# Known-answer records for benches/qratio.py. TEST rises at 2 us and setting 1 settles from amplitude
# start1 to amplitude1 with time constant tau1; QT rises at qt_on and setting 2 settles from
# amplitude1 to amplitude2 with tau2. The phase runs on without a step at QT.

[[record]]
name = "nominal"
f1 = 0.97e6
f2 = 0.672e6
start1 = 0.01
amplitude1 = 0.36
amplitude2 = 0.53
tau1 = 2.0e-6
tau2 = 1.0e-6
qt_on = 42e-6

[[record]]
name = "slow_corner"
f1 = 0.78e6
f2 = 0.54e6
start1 = 0.01
amplitude1 = 0.34
amplitude2 = 0.45
tau1 = 2.5e-6
tau2 = 1.5e-6
qt_on = 42e-6

[[record]]
name = "setting_2_smaller_and_faster"
f1 = 0.70e6
f2 = 1.05e6
start1 = 0.02
amplitude1 = 0.50
amplitude2 = 0.30
tau1 = 1.5e-6
tau2 = 2.0e-6
qt_on = 40e-6
