.. written by scripts/datasheet_table.py from values.csv

================================  =======================  =========  ======  ============  =========
row                               corner                   figure     unit    limit         margin
================================  =======================  =========  ======  ============  =========
function_typical                  tt                       737.9      mV      at least 300  437.9
function                          tt                       737.9      mV      at least 300  437.9
function                          ss_cold                  741.9      mV      at least 300  441.9
function                          ff_hot                   734        mV      at least 300  434
monotonic                         tt                       28.21      mV      at least 5    23.21
monotonic                         ss_cold                  29.12      mV      at least 5    24.12
monotonic                         ff_hot                   27.9       mV      at least 5    22.9
sensitivity                       tt                       30.55      mV/pA   at least 25   5.552
reference_accuracy                tt                       0.1838     mV      at most 30    29.82
reference_accuracy                ss_cold                  1.579      mV      at most 30    28.42
reference_accuracy                ff_hot                   6.056      mV      at most 30    23.94
calibration_code                  tt                       0          LSB     at most 1     1
calibration_code                  ss_cold                  0          LSB     at most 1     1
calibration_code                  ff_hot                   0          LSB     at most 1     1
dark_offset                       tt, sigma of 30 samples  0.1461     mV      at most 3     2.854
dark_noise                        tt temp=85               528.6      uV rms  at most 800   271.4
dark_noise                        ss_cold temp=85          521.6      uV rms  at most 800   278.4
dark_noise                        ff_hot temp=85           536        uV rms  at most 800   264
power                             tt                       66.54      uW      at most 120   53.46
fpn_10na (stretch)                tt, sigma of 30 samples  6.226      mV      at most 12    5.774
amplifier_stability               tt                       84.95      deg     at least 60   24.95
amplifier_stability               ss_cold                  89.69      deg     at least 60   29.69
amplifier_stability               ff_hot                   83.28      deg     at least 60   23.28
pixel_loop_stability              tt                       60.08      deg     at least 45   15.08
pixel_loop_stability              ss_cold                  58.38      deg     at least 45   13.38
pixel_loop_stability              ff_hot                   61.79      deg     at least 45   16.79
model_agreement                   tt                       3.542      mV      at most 20    16.46
model_agreement                   ss_cold                  7.951      mV      at most 20    12.05
model_agreement                   ff_hot                   4.333      mV      at most 20    15.67
logic_bench                       tt                       0                  at most 0     0
logic_checks                      tt                       2.212e+04          at least 64   2.206e+04
logic_reset                       tt                       0                  at most 0     0
flow_setup                        tt                       2499       ns      at least 0    2499
flow_hold                         tt                       0.1693     ns      at least 0    0.1693
flow_route                        tt                       0                  at most 0     0
search_powerup                    tt                       0          LSB     at most 1     1
search_powerup                    ss_cold                  0          LSB     at most 1     1
search_powerup                    ff_hot                   0          LSB     at most 1     1
search_blanking                   tt                       0          LSB     at most 1     1
search_blanking                   ss_cold                  0          LSB     at most 1     1
search_blanking                   ff_hot                   0          LSB     at most 1     1
select_clip_margin                tt                       307.4      mV      at least 50   257.4
select_clip_margin                ss_cold                  75.07      mV      at least 50   25.07
select_clip_margin                ff_hot                   503.1      mV      at least 50   453.1
release_step                      tt                       1.339      mV      at most 10    8.661
release_step                      ss_cold                  0.682      mV      at most 10    9.318
release_step                      ff_hot                   3.726      mV      at most 10    6.274
dark_drift                        tt                       0.048      mV      at most 10    9.952
dark_drift                        ss_cold                  0.047      mV      at most 10    9.953
dark_drift                        ff_hot                   1.106      mV      at most 10    8.894
hold_droop                        tt                       0.35       mV      at most 1     0.65
hold_droop                        ss_cold                  0.28       mV      at most 1     0.72
hold_droop                        ff_hot                   0.579      mV      at most 1     0.421
sensitivity_corners               tt                       30.55      mV/pA   at least 27   3.552
sensitivity_corners               ss_cold                  30         mV/pA   at least 27   3.003
sensitivity_corners               ff_hot                   28.27      mV/pA   at least 27   1.271
fpn_margin                        tt, sigma of 30 samples  6.226      mV      at most 10    3.774
vref_droop                        tt                       0.246      mV      at most 2     1.754
vref_droop                        ss_cold                  0.2        mV      at most 2     1.8
vref_droop                        ff_hot                   0.396      mV      at most 2     1.604
overrange                         tt                       -1.438     mV      at least -2   0.562
overrange                         ss_cold                  -1.196     mV      at least -2   0.804
overrange                         ff_hot                   -1.471     mV      at least -2   0.529
reset_drop                        tt                       3.213      mV      at most 10    6.787
reset_drop                        ss_cold                  3.098      mV      at most 10    6.902
reset_drop                        ff_hot                   3.124      mV      at most 10    6.876
bright_search                     tt                       0          LSB     at most 1     1
bright_search                     ss_cold                  0          LSB     at most 1     1
bright_search                     ff_hot                   0          LSB     at most 1     1
vref_stability                    tt                       83.11      deg     at least 60   23.11
vref_stability                    ss_cold                  87.71      deg     at least 60   27.71
vref_stability                    ff_hot                   80.78      deg     at least 60   20.78
vref_tracking                     tt                       0.25       mV      at most 10    9.75
vref_tracking                     ss_cold                  0.25       mV      at most 10    9.75
vref_tracking                     ff_hot                   0.43       mV      at most 10    9.57
reference_mismatch                tt sample 1              2.082      mV      at most 30    27.92
reference_mismatch                tt sample 2              2.442      mV      at most 30    27.56
reference_mismatch                tt sample 3              7.125      mV      at most 30    22.87
reference_mismatch                tt sample 4              9.802      mV      at most 30    20.2
reference_mismatch                tt sample 5              11.78      mV      at most 30    18.22
reference_mismatch                tt sample 6              0.8652     mV      at most 30    29.13
reference_mismatch                tt sample 7              2.497      mV      at most 30    27.5
reference_mismatch                tt sample 8              3.531      mV      at most 30    26.47
reference_mismatch                tt sample 9              6.889      mV      at most 30    23.11
reference_mismatch                tt sample 10             7.305      mV      at most 30    22.7
reference_mismatch                tt sample 11             4.968      mV      at most 30    25.03
reference_mismatch                tt sample 12             3.238      mV      at most 30    26.76
reference_mismatch                tt sample 13             1.469      mV      at most 30    28.53
reference_mismatch                tt sample 14             1.11       mV      at most 30    28.89
reference_mismatch                tt sample 15             6.202      mV      at most 30    23.8
reference_mismatch                tt sample 16             7.971      mV      at most 30    22.03
reference_mismatch                tt sample 17             4.481      mV      at most 30    25.52
reference_mismatch                tt sample 18             7.672      mV      at most 30    22.33
reference_mismatch                tt sample 19             6.077      mV      at most 30    23.92
reference_mismatch                tt sample 20             7.895      mV      at most 30    22.11
reference_mismatch                tt sample 21             13         mV      at most 30    17
reference_mismatch                tt sample 22             9.279      mV      at most 30    20.72
reference_mismatch                tt sample 23             8.383      mV      at most 30    21.62
reference_mismatch                tt sample 24             7.553      mV      at most 30    22.45
reference_mismatch                tt sample 25             6.999      mV      at most 30    23
reference_mismatch                tt sample 26             4.237      mV      at most 30    25.76
reference_mismatch                tt sample 27             5.497      mV      at most 30    24.5
reference_mismatch                tt sample 28             3.333      mV      at most 30    26.67
reference_mismatch                tt sample 29             2.019      mV      at most 30    27.98
reference_mismatch                tt sample 30             5.701      mV      at most 30    24.3
code_mismatch                     tt sample 1              1          LSB     at most 1     0
code_mismatch                     tt sample 2              1          LSB     at most 1     0
code_mismatch                     tt sample 3              0          LSB     at most 1     1
code_mismatch                     tt sample 4              0          LSB     at most 1     1
code_mismatch                     tt sample 5              1          LSB     at most 1     0
code_mismatch                     tt sample 6              0          LSB     at most 1     1
code_mismatch                     tt sample 7              0          LSB     at most 1     1
code_mismatch                     tt sample 8              1          LSB     at most 1     0
code_mismatch                     tt sample 9              0          LSB     at most 1     1
code_mismatch                     tt sample 10             0          LSB     at most 1     1
code_mismatch                     tt sample 11             0          LSB     at most 1     1
code_mismatch                     tt sample 12             0          LSB     at most 1     1
code_mismatch                     tt sample 13             0          LSB     at most 1     1
code_mismatch                     tt sample 14             1          LSB     at most 1     0
code_mismatch                     tt sample 15             0          LSB     at most 1     1
code_mismatch                     tt sample 16             0          LSB     at most 1     1
code_mismatch                     tt sample 17             0          LSB     at most 1     1
code_mismatch                     tt sample 18             0          LSB     at most 1     1
code_mismatch                     tt sample 19             0          LSB     at most 1     1
code_mismatch                     tt sample 20             0          LSB     at most 1     1
code_mismatch                     tt sample 21             1          LSB     at most 1     0
code_mismatch                     tt sample 22             0          LSB     at most 1     1
code_mismatch                     tt sample 23             0          LSB     at most 1     1
code_mismatch                     tt sample 24             0          LSB     at most 1     1
code_mismatch                     tt sample 25             0          LSB     at most 1     1
code_mismatch                     tt sample 26             0          LSB     at most 1     1
code_mismatch                     tt sample 27             0          LSB     at most 1     1
code_mismatch                     tt sample 28             1          LSB     at most 1     0
code_mismatch                     tt sample 29             0          LSB     at most 1     1
code_mismatch                     tt sample 30             0          LSB     at most 1     1
comparator_offset_sigma           tt, sigma of 30 samples  2.585      mV      at most 3     0.4145
log_reference                     tt                       0.0054     mV      at most 10    9.995
log_reference                     ss_cold                  0          mV      at most 10    10
log_reference                     ff_hot                   0.948      mV      at most 10    9.052
log_reference_mismatch (stretch)  tt, sigma of 30 samples  7.779      mV      at most 17    9.221
log_slope (stretch)               tt                       130.2      mV      65 to 100     -30.24
log_slope (stretch)               ss_cold                  110.3      mV      65 to 100     -10.34
log_slope (stretch)               ff_hot                   135        mV      65 to 100     -35.04
model_sensitivity                 tt                       30.24      mV/pA   at least 25   5.24
model_error                       tt                       3.542      mV      at most 10    6.458
model_error                       ss_cold                  7.951      mV      at most 10    2.049
model_error                       ff_hot                   4.333      mV      at most 10    5.667
================================  =======================  =========  ======  ============  =========
