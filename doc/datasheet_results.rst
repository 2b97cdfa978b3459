.. written by scripts/datasheet_table.py from values.csv

================================  =======================  =========  ======  ============  =========
row                               corner                   figure     unit    limit         margin
================================  =======================  =========  ======  ============  =========
function_typical                  tt                       672.9      mV      at least 300  372.9
function                          tt                       672.9      mV      at least 300  372.9
function                          ss_cold                  681.6      mV      at least 300  381.6
function                          ff_hot                   670.5      mV      at least 300  370.5
monotonic                         tt                       28.2       mV      at least 5    23.2
monotonic                         ss_cold                  29.12      mV      at least 5    24.12
monotonic                         ff_hot                   26.5       mV      at least 5    21.5
sensitivity                       tt                       29.92      mV/pA   at least 25   4.924
reference_accuracy                tt                       0.3562     mV      at most 30    29.64
reference_accuracy                ss_cold                  1.76       mV      at most 30    28.24
reference_accuracy                ff_hot                   6.24       mV      at most 30    23.76
calibration_code                  tt                       0          LSB     at most 1     1
calibration_code                  ss_cold                  0          LSB     at most 1     1
calibration_code                  ff_hot                   0          LSB     at most 1     1
dark_offset                       tt, sigma of 30 samples  0.1811     mV      at most 3     2.819
dark_noise                        tt temp=85               582.3      uV rms  at most 800   217.7
dark_noise                        ss_cold temp=85          578.8      uV rms  at most 800   221.2
dark_noise                        ff_hot temp=85           587.4      uV rms  at most 800   212.6
power                             tt                       66.53      uW      at most 120   53.47
fpn_10na (stretch)                tt, sigma of 30 samples  11.86      mV      at most 12    0.1378
amplifier_stability               tt                       84.95      deg     at least 60   24.95
amplifier_stability               ss_cold                  89.69      deg     at least 60   29.69
amplifier_stability               ff_hot                   83.28      deg     at least 60   23.28
pixel_loop_stability              tt                       55.81      deg     at least 45   10.81
pixel_loop_stability              ss_cold                  54.11      deg     at least 45   9.108
pixel_loop_stability              ff_hot                   57.78      deg     at least 45   12.78
model_agreement                   tt                       12.53      mV      at most 20    7.475
model_agreement                   ss_cold                  13.78      mV      at most 20    6.225
model_agreement                   ff_hot                   12.69      mV      at most 20    7.312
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
select_clip_margin                tt                       330.2      mV      at least 50   280.2
select_clip_margin                ss_cold                  98.63      mV      at least 50   48.63
select_clip_margin                ff_hot                   523.6      mV      at least 50   473.6
release_step                      tt                       0.596      mV      at most 10    9.404
release_step                      ss_cold                  1.294      mV      at most 10    8.706
release_step                      ff_hot                   2.929      mV      at most 10    7.071
dark_drift                        tt                       0.057      mV      at most 10    9.943
dark_drift                        ss_cold                  0.048      mV      at most 10    9.952
dark_drift                        ff_hot                   1.125      mV      at most 10    8.875
hold_droop                        tt                       0.33       mV      at most 1     0.67
hold_droop                        ss_cold                  0.27       mV      at most 1     0.73
hold_droop                        ff_hot                   0.577      mV      at most 1     0.423
vref_droop                        tt                       0.246      mV      at most 2     1.754
vref_droop                        ss_cold                  0.2        mV      at most 2     1.8
vref_droop                        ff_hot                   0.396      mV      at most 2     1.604
overrange                         tt                       -1.429     mV      at least -2   0.571
overrange                         ss_cold                  -1.281     mV      at least -2   0.719
overrange                         ff_hot                   -1.45      mV      at least -2   0.55
reset_drop                        tt                       3.213      mV      at most 10    6.787
reset_drop                        ss_cold                  3.098      mV      at most 10    6.902
reset_drop                        ff_hot                   3.124      mV      at most 10    6.876
bright_search                     tt                       0          LSB     at most 1     1
bright_search                     ss_cold                  0          LSB     at most 1     1
bright_search                     ff_hot                   0          LSB     at most 1     1
vref_stability                    tt                       83.12      deg     at least 60   23.12
vref_stability                    ss_cold                  87.71      deg     at least 60   27.71
vref_stability                    ff_hot                   80.79      deg     at least 60   20.79
vref_tracking                     tt                       0.25       mV      at most 10    9.75
vref_tracking                     ss_cold                  0.25       mV      at most 10    9.75
vref_tracking                     ff_hot                   0.43       mV      at most 10    9.57
reference_mismatch                tt sample 1              4.11       mV      at most 30    25.89
reference_mismatch                tt sample 2              4.848      mV      at most 30    25.15
reference_mismatch                tt sample 3              6.337      mV      at most 30    23.66
reference_mismatch                tt sample 4              12.53      mV      at most 30    17.47
reference_mismatch                tt sample 5              12.03      mV      at most 30    17.97
reference_mismatch                tt sample 6              8.385      mV      at most 30    21.62
reference_mismatch                tt sample 7              6.203      mV      at most 30    23.8
reference_mismatch                tt sample 8              2.551      mV      at most 30    27.45
reference_mismatch                tt sample 9              7.242      mV      at most 30    22.76
reference_mismatch                tt sample 10             1.621      mV      at most 30    28.38
reference_mismatch                tt sample 11             4.213      mV      at most 30    25.79
reference_mismatch                tt sample 12             5.233      mV      at most 30    24.77
reference_mismatch                tt sample 13             7.773      mV      at most 30    22.23
reference_mismatch                tt sample 14             1.048      mV      at most 30    28.95
reference_mismatch                tt sample 15             5.292      mV      at most 30    24.71
reference_mismatch                tt sample 16             9.3        mV      at most 30    20.7
reference_mismatch                tt sample 17             10.69      mV      at most 30    19.31
reference_mismatch                tt sample 18             7.577      mV      at most 30    22.42
reference_mismatch                tt sample 19             2.205      mV      at most 30    27.79
reference_mismatch                tt sample 20             5.407      mV      at most 30    24.59
reference_mismatch                tt sample 21             10.25      mV      at most 30    19.75
reference_mismatch                tt sample 22             6.211      mV      at most 30    23.79
reference_mismatch                tt sample 23             7.916      mV      at most 30    22.08
reference_mismatch                tt sample 24             4.709      mV      at most 30    25.29
reference_mismatch                tt sample 25             6.085      mV      at most 30    23.92
reference_mismatch                tt sample 26             6.103      mV      at most 30    23.9
reference_mismatch                tt sample 27             3.441      mV      at most 30    26.56
reference_mismatch                tt sample 28             3.231      mV      at most 30    26.77
reference_mismatch                tt sample 29             3.673      mV      at most 30    26.33
reference_mismatch                tt sample 30             7.689      mV      at most 30    22.31
code_mismatch                     tt sample 1              0          LSB     at most 1     1
code_mismatch                     tt sample 2              0          LSB     at most 1     1
code_mismatch                     tt sample 3              0          LSB     at most 1     1
code_mismatch                     tt sample 4              1          LSB     at most 1     0
code_mismatch                     tt sample 5              1          LSB     at most 1     0
code_mismatch                     tt sample 6              0          LSB     at most 1     1
code_mismatch                     tt sample 7              0          LSB     at most 1     1
code_mismatch                     tt sample 8              0          LSB     at most 1     1
code_mismatch                     tt sample 9              0          LSB     at most 1     1
code_mismatch                     tt sample 10             0          LSB     at most 1     1
code_mismatch                     tt sample 11             0          LSB     at most 1     1
code_mismatch                     tt sample 12             0          LSB     at most 1     1
code_mismatch                     tt sample 13             0          LSB     at most 1     1
code_mismatch                     tt sample 14             1          LSB     at most 1     0
code_mismatch                     tt sample 15             0          LSB     at most 1     1
code_mismatch                     tt sample 16             0          LSB     at most 1     1
code_mismatch                     tt sample 17             1          LSB     at most 1     0
code_mismatch                     tt sample 18             0          LSB     at most 1     1
code_mismatch                     tt sample 19             1          LSB     at most 1     0
code_mismatch                     tt sample 20             0          LSB     at most 1     1
code_mismatch                     tt sample 21             1          LSB     at most 1     0
code_mismatch                     tt sample 22             0          LSB     at most 1     1
code_mismatch                     tt sample 23             0          LSB     at most 1     1
code_mismatch                     tt sample 24             0          LSB     at most 1     1
code_mismatch                     tt sample 25             0          LSB     at most 1     1
code_mismatch                     tt sample 26             0          LSB     at most 1     1
code_mismatch                     tt sample 27             0          LSB     at most 1     1
code_mismatch                     tt sample 28             0          LSB     at most 1     1
code_mismatch                     tt sample 29             0          LSB     at most 1     1
code_mismatch                     tt sample 30             0          LSB     at most 1     1
comparator_offset_sigma           tt, sigma of 30 samples  2.585      mV      at most 3     0.4145
log_reference                     tt                       0.0054     mV      at most 10    9.995
log_reference                     ss_cold                  0.0002     mV      at most 10    10
log_reference                     ff_hot                   0.9483     mV      at most 10    9.052
log_reference_mismatch (stretch)  tt, sigma of 30 samples  14.71      mV      at most 17    2.292
log_slope (stretch)               tt                       130.2      mV      65 to 100     -30.23
log_slope (stretch)               ss_cold                  110.3      mV      65 to 100     -10.31
log_slope (stretch)               ff_hot                   135        mV      65 to 100     -35.03
model_sensitivity                 tt                       28.34      mV/pA   at least 25   3.344
================================  =======================  =========  ======  ============  =========
