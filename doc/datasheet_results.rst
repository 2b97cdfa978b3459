.. written by scripts/datasheet_table.py from values.csv

================================  =======================  =========  ======  ============  =========
row                               corner                   figure     unit    limit         margin
================================  =======================  =========  ======  ============  =========
function_typical                  tt                       729.7      mV      at least 300  429.7
function                          tt                       729.7      mV      at least 300  429.7
function                          ss_cold                  734.4      mV      at least 300  434.4
function                          ff_hot                   686.5      mV      at least 300  386.5
monotonic                         tt                       28.16      mV      at least 5    23.16
monotonic                         ss_cold                  27.82      mV      at least 5    22.82
monotonic                         ff_hot                   14.98      mV      at least 5    9.982
sensitivity                       tt                       30.08      mV/pA   at least 25   5.076
reference_accuracy                tt                       0.356      mV      at most 30    29.64
reference_accuracy                ss_cold                  1.76       mV      at most 30    28.24
reference_accuracy                ff_hot                   6.164      mV      at most 30    23.84
calibration_code                  tt                       0          LSB     at most 1     1
calibration_code                  ss_cold                  0          LSB     at most 1     1
calibration_code                  ff_hot                   0          LSB     at most 1     1
dark_offset                       tt, sigma of 30 samples  0.4074     mV      at most 3     2.593
dark_noise                        tt temp=85               624.2      uV rms  at most 800   175.8
dark_noise                        ss_cold temp=85          613.8      uV rms  at most 800   186.2
dark_noise                        ff_hot temp=85           633.9      uV rms  at most 800   166.1
power                             tt                       66.59      uW      at most 120   53.41
fpn_10na (stretch)                tt, sigma of 30 samples  10.13      mV      at most 12    1.867
amplifier_stability               tt                       84.64      deg     at least 60   24.64
amplifier_stability               ss_cold                  89.2       deg     at least 60   29.2
amplifier_stability               ff_hot                   83.18      deg     at least 60   23.18
pixel_loop_stability              tt                       55.99      deg     at least 45   10.99
pixel_loop_stability              ss_cold                  53.77      deg     at least 45   8.77
pixel_loop_stability              ff_hot                   58.26      deg     at least 45   13.26
model_agreement                   tt                       2.504      mV      at most 20    17.5
model_agreement                   ss_cold                  1.704      mV      at most 20    18.3
model_agreement                   ff_hot                   6.596      mV      at most 20    13.4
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
select_clip_margin                tt                       330.1      mV      at least 50   280.1
select_clip_margin                ss_cold                  97.17      mV      at least 50   47.17
select_clip_margin                ff_hot                   525.1      mV      at least 50   475.1
vref_droop                        tt                       0.246      mV      at most 2     1.754
vref_droop                        ss_cold                  0.2        mV      at most 2     1.8
vref_droop                        ff_hot                   0.396      mV      at most 2     1.604
overrange                         tt                       -1.434     mV      at least -2   0.566
overrange                         ss_cold                  -1.283     mV      at least -2   0.717
overrange                         ff_hot                   -1.432     mV      at least -2   0.568
reset_drop                        tt                       3.213      mV      at most 10    6.787
reset_drop                        ss_cold                  3.098      mV      at most 10    6.902
reset_drop                        ff_hot                   3.124      mV      at most 10    6.876
bright_search                     tt                       0          LSB     at most 1     1
bright_search                     ss_cold                  0          LSB     at most 1     1
bright_search                     ff_hot                   0          LSB     at most 1     1
vref_stability                    tt                       83.15      deg     at least 60   23.15
vref_stability                    ss_cold                  87.74      deg     at least 60   27.74
vref_stability                    ff_hot                   80.85      deg     at least 60   20.85
vref_tracking                     tt                       0.25       mV      at most 10    9.75
vref_tracking                     ss_cold                  0.25       mV      at most 10    9.75
vref_tracking                     ff_hot                   0.43       mV      at most 10    9.57
reference_mismatch                tt sample 1              2.734      mV      at most 30    27.27
reference_mismatch                tt sample 2              12.99      mV      at most 30    17.01
reference_mismatch                tt sample 3              6.851      mV      at most 30    23.15
reference_mismatch                tt sample 4              8.402      mV      at most 30    21.6
reference_mismatch                tt sample 5              6.414      mV      at most 30    23.59
reference_mismatch                tt sample 6              0.733      mV      at most 30    29.27
reference_mismatch                tt sample 7              11.14      mV      at most 30    18.86
reference_mismatch                tt sample 8              4.45       mV      at most 30    25.55
reference_mismatch                tt sample 9              2.547      mV      at most 30    27.45
reference_mismatch                tt sample 10             4.628      mV      at most 30    25.37
reference_mismatch                tt sample 11             2.62       mV      at most 30    27.38
reference_mismatch                tt sample 12             1.416      mV      at most 30    28.58
reference_mismatch                tt sample 13             3.924      mV      at most 30    26.08
reference_mismatch                tt sample 14             4.287      mV      at most 30    25.71
reference_mismatch                tt sample 15             0.8687     mV      at most 30    29.13
reference_mismatch                tt sample 16             3.47       mV      at most 30    26.53
reference_mismatch                tt sample 17             14.37      mV      at most 30    15.63
reference_mismatch                tt sample 18             3.614      mV      at most 30    26.39
reference_mismatch                tt sample 19             4.367      mV      at most 30    25.63
reference_mismatch                tt sample 20             2.194      mV      at most 30    27.81
reference_mismatch                tt sample 21             1.703      mV      at most 30    28.3
reference_mismatch                tt sample 22             10.52      mV      at most 30    19.48
reference_mismatch                tt sample 23             1.516      mV      at most 30    28.48
reference_mismatch                tt sample 24             6.308      mV      at most 30    23.69
reference_mismatch                tt sample 25             12.57      mV      at most 30    17.43
reference_mismatch                tt sample 26             0.9034     mV      at most 30    29.1
reference_mismatch                tt sample 27             24.48      mV      at most 30    5.524
reference_mismatch                tt sample 28             0.4725     mV      at most 30    29.53
reference_mismatch                tt sample 29             5.315      mV      at most 30    24.68
reference_mismatch                tt sample 30             3.61       mV      at most 30    26.39
log_reference                     tt                       1.467      mV      at most 10    8.533
log_reference                     ss_cold                  1.384      mV      at most 10    8.616
log_reference                     ff_hot                   1.492      mV      at most 10    8.508
log_reference_mismatch (stretch)  tt, sigma of 30 samples  14.5       mV      at most 17    2.503
log_slope (stretch)               tt                       130.1      mV      65 to 100     -30.06
log_slope (stretch)               ss_cold                  110.2      mV      65 to 100     -10.16
log_slope (stretch)               ff_hot                   134.9      mV      65 to 100     -34.92
model_sensitivity                 tt                       29.58      mV/pA   at least 25   4.581
================================  =======================  =========  ======  ============  =========
