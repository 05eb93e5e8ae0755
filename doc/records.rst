Records
=======

Runs outside the locked corners, kept with the command and the commit that made
them. Every filter bench here simulates the extracted biquad_a
(``build/layout/biquad_a.gds``, Magic's extraction with capacitance) and the other
blocks from their schematics; signoff labels such rows "on the schematic"
because not every cell is drawn. Tables are typed out from the run's own logs by
``tclsh records/records_table.tcl``.

Crossings
---------

Command: ``make crossings`` (``tclsh records/crossings.tcl``: ``signoff sim
records/crossings.toml BENCH --corner CORNER`` for the benches ac, thd, cmfb,
buffer, offset with 30 fixed-seed samples, and headroom), on commit 5d2532b,
2026-12-25. The corners of records/crossings.toml cross process, supply,
temperature and passive corner: fast MOS with slow (wcs) passives and slow MOS
with fast (bcs) passives, hot and cold, at 1.08 V and 1.32 V, and two more
(ff, bcs, 85 C, 1.08 V, where the 4 MHz THD is least; ss, wcs, -40 C, 1.32 V).

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain, dB (1 / 4 MHz)
     - cutoff, x nominal (1 / 4 MHz)
     - rejection, dB (1 / 4 MHz)
     - THD, dBc (1 / 4 MHz)
     - least cmfb margin, deg (1 / 4 MHz)
     - buffer closed-loop bandwidth, MHz (1 / 4 MHz)
     - offset sigma, mV (30 samples) (1 / 4 MHz)
     - least VDS - Vdsat, mV
     - largest node CM error, mV
   * - ff_wcs_hot_lo
     - -0.905 / -0.905
     - 0.7637 / 0.7538
     - 78.85 / 79.85
     - -45.46 / -45.96
     - 70.31 / 65.3
     - 43.64 / 43.64
     - 3.41 / 3.41
     - -99.91
     - 3.257
   * - ff_wcs_hot_hi
     - -0.9117 / -0.9118
     - 0.7632 / 0.7506
     - 78.81 / 79.81
     - -46.87 / -47.76
     - 70.36 / 64.34
     - 44.32 / 44.31
     - 3.42 / 3.42
     - -103.6
     - 7.116
   * - ff_wcs_cold_lo
     - -0.4386 / -0.4386
     - 0.9232 / 0.9301
     - 73.26 / 72.56
     - -49.17 / -48.94
     - 73.27 / 58
     - 64.34 / 64.34
     - 3.68 / 3.68
     - -38.37
     - 1.133
   * - ff_wcs_cold_hi
     - -0.4504 / -0.4504
     - 0.9235 / 0.9272
     - 73.22 / 72.53
     - -48.81 / -49.66
     - 73.36 / 57.05
     - 65.61 / 65.61
     - 3.69 / 3.69
     - -48.26
     - 4.405
   * - ss_bcs_hot_lo
     - -0.5102 / -0.5102
     - 1.026 / 1.02
     - 69.58 / 71.37
     - -45.45 / -43.68
     - 64.24 / 70.52
     - 48.2 / 48.2
     - 3.06 / 3.06
     - 0.926
     - 4.396
   * - ss_bcs_hot_hi
     - -0.3645 / -0.3646
     - 1.03 / 1.023
     - 69.6 / 71.25
     - -47.98 / -45.51
     - 64.2 / 69.38
     - 49.32 / 49.32
     - 3.08 / 3.08
     - 2.32
     - 8.877
   * - ss_bcs_cold_lo
     - -0.4123 / -0.4123
     - 1.227 / 1.226
     - 63.53 / 64.11
     - -56.51 / -55.81
     - 66.63 / 62.57
     - 72.3 / 72.3
     - 3.3 / 3.3
     - 34.9
     - 2.449
   * - ss_bcs_cold_hi
     - -0.3622 / -0.3623
     - 1.233 / 1.23
     - 63.49 / 63.99
     - -56.72 / -56.14
     - 66.7 / 61.38
     - 74.06 / 74.06
     - 3.31 / 3.31
     - 53.79
     - 5.439
   * - ff_bcs_hot_lo
     - -0.5333 / -0.5333
     - 1.042 / 1.02
     - 68.83 / 70.82
     - -41.28 / -40.09
     - 64.36 / 69.34
     - 50.1 / 50.1
     - 3.11 / 3.11
     - -56.62
     - 6.941
   * - ss_wcs_cold_hi
     - -0.3453 / -0.3454
     - 0.9131 / 0.9278
     - 73.83 / 72.94
     - -56.51 / -56.05
     - 72.76 / 57.22
     - 62.5 / 62.5
     - 3.64 / 3.64
     - 26.43
     - 2.295

.. list-table::
   :header-rows: 1

   * - corner
     - row
     - what signoff sim printed
   * - ff_wcs_hot_lo
     - cutoff
     - met on the schematic: 0.7538105 x nominal (at least 0.7, at most 1.35) at ff_wcs_hot_lo fc_mhz=4; 2 values from 0.75381 to 0.76371
   * - ff_wcs_hot_lo
     - rejection
     - met on the schematic: 78.84551 dB (at least 40) at ff_wcs_hot_lo fc_mhz=1; 2 values from 78.846 to 79.853
   * - ff_wcs_hot_lo
     - dc_gain
     - met on the schematic: -0.9050224 dB (at least -1, at most 1) at ff_wcs_hot_lo fc_mhz=4; 2 values from -0.90502 to -0.90497
   * - ff_wcs_hot_lo
     - thd
     - met on the schematic: -45.4587 dBc (at most -38) at ff_wcs_hot_lo fc_mhz=1; 2 values from -45.963 to -45.459
   * - ff_wcs_hot_lo
     - cmfb_pm
     - met on the schematic: 65.3024 deg (at least 45) at ff_wcs_hot_lo fc_mhz=4; 2 values from 65.302 to 70.308
   * - ff_wcs_hot_lo
     - buffer_pm_dm
     - met on the schematic: 80.0131 deg (at least 45) at ff_wcs_hot_lo fc_mhz=1; 2 values from 80.013 to 80.586
   * - ff_wcs_hot_lo
     - buffer_pm_cm
     - met on the schematic: 57.897 deg (at least 45) at ff_wcs_hot_lo fc_mhz=1; 2 values from 57.897 to 59.526
   * - ff_wcs_hot_lo
     - offset
     - met on the schematic: 3.411849 mV (at most 6) at ff_wcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.4118 to 3.4118
   * - ff_wcs_hot_lo
     - offset_stretch
     - missed on the schematic: 3.411849 mV (at most 3) at ff_wcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.4118 to 3.4118, 2 outside
   * - ff_wcs_hot_hi
     - cutoff
     - met on the schematic: 0.7506407 x nominal (at least 0.7, at most 1.35) at ff_wcs_hot_hi fc_mhz=4; 2 values from 0.75064 to 0.76324
   * - ff_wcs_hot_hi
     - rejection
     - met on the schematic: 78.80754 dB (at least 40) at ff_wcs_hot_hi fc_mhz=1; 2 values from 78.808 to 79.808
   * - ff_wcs_hot_hi
     - dc_gain
     - met on the schematic: -0.9117693 dB (at least -1, at most 1) at ff_wcs_hot_hi fc_mhz=4; 2 values from -0.91177 to -0.91172
   * - ff_wcs_hot_hi
     - thd
     - met on the schematic: -46.8674 dBc (at most -38) at ff_wcs_hot_hi fc_mhz=1; 2 values from -47.761 to -46.867
   * - ff_wcs_hot_hi
     - cmfb_pm
     - met on the schematic: 64.3374 deg (at least 45) at ff_wcs_hot_hi fc_mhz=4; 2 values from 64.337 to 70.361
   * - ff_wcs_hot_hi
     - buffer_pm_dm
     - met on the schematic: 79.8426 deg (at least 45) at ff_wcs_hot_hi fc_mhz=1; 2 values from 79.843 to 80.385
   * - ff_wcs_hot_hi
     - buffer_pm_cm
     - met on the schematic: 57.4859 deg (at least 45) at ff_wcs_hot_hi fc_mhz=1; 2 values from 57.486 to 59.056
   * - ff_wcs_hot_hi
     - offset
     - met on the schematic: 3.424822 mV (at most 6) at ff_wcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.4248 to 3.4248
   * - ff_wcs_hot_hi
     - offset_stretch
     - missed on the schematic: 3.424822 mV (at most 3) at ff_wcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.4248 to 3.4248, 2 outside
   * - ff_wcs_cold_lo
     - cutoff
     - met on the schematic: 0.9232244 x nominal (at least 0.7, at most 1.35) at ff_wcs_cold_lo fc_mhz=1; 2 values from 0.92322 to 0.93005
   * - ff_wcs_cold_lo
     - rejection
     - met on the schematic: 72.56531 dB (at least 40) at ff_wcs_cold_lo fc_mhz=4; 2 values from 72.565 to 73.257
   * - ff_wcs_cold_lo
     - dc_gain
     - met on the schematic: -0.4386244 dB (at least -1, at most 1) at ff_wcs_cold_lo fc_mhz=4; 2 values from -0.43862 to -0.43858
   * - ff_wcs_cold_lo
     - thd
     - met on the schematic: -48.9362 dBc (at most -38) at ff_wcs_cold_lo fc_mhz=4; 2 values from -49.168 to -48.936
   * - ff_wcs_cold_lo
     - cmfb_pm
     - met on the schematic: 58.0038 deg (at least 45) at ff_wcs_cold_lo fc_mhz=4; 2 values from 58.004 to 73.271
   * - ff_wcs_cold_lo
     - buffer_pm_dm
     - met on the schematic: 78.1208 deg (at least 45) at ff_wcs_cold_lo fc_mhz=1; 2 values from 78.121 to 78.902
   * - ff_wcs_cold_lo
     - buffer_pm_cm
     - met on the schematic: 54.8555 deg (at least 45) at ff_wcs_cold_lo fc_mhz=1; 2 values from 54.855 to 56.709
   * - ff_wcs_cold_lo
     - offset
     - met on the schematic: 3.683198 mV (at most 6) at ff_wcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.6832 to 3.6832
   * - ff_wcs_cold_lo
     - offset_stretch
     - missed on the schematic: 3.683198 mV (at most 3) at ff_wcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.6832 to 3.6832, 2 outside
   * - ff_wcs_cold_hi
     - cutoff
     - met on the schematic: 0.923465 x nominal (at least 0.7, at most 1.35) at ff_wcs_cold_hi fc_mhz=1; 2 values from 0.92346 to 0.92723
   * - ff_wcs_cold_hi
     - rejection
     - met on the schematic: 72.53238 dB (at least 40) at ff_wcs_cold_hi fc_mhz=4; 2 values from 72.532 to 73.215
   * - ff_wcs_cold_hi
     - dc_gain
     - met on the schematic: -0.4504039 dB (at least -1, at most 1) at ff_wcs_cold_hi fc_mhz=4; 2 values from -0.4504 to -0.45036
   * - ff_wcs_cold_hi
     - thd
     - met on the schematic: -48.8059 dBc (at most -38) at ff_wcs_cold_hi fc_mhz=1; 2 values from -49.662 to -48.806
   * - ff_wcs_cold_hi
     - cmfb_pm
     - met on the schematic: 57.054 deg (at least 45) at ff_wcs_cold_hi fc_mhz=4; 2 values from 57.054 to 73.36
   * - ff_wcs_cold_hi
     - buffer_pm_dm
     - met on the schematic: 77.9539 deg (at least 45) at ff_wcs_cold_hi fc_mhz=1; 2 values from 77.954 to 78.695
   * - ff_wcs_cold_hi
     - buffer_pm_cm
     - met on the schematic: 54.3682 deg (at least 45) at ff_wcs_cold_hi fc_mhz=1; 2 values from 54.368 to 56.128
   * - ff_wcs_cold_hi
     - offset
     - met on the schematic: 3.693599 mV (at most 6) at ff_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.6936 to 3.6936
   * - ff_wcs_cold_hi
     - offset_stretch
     - missed on the schematic: 3.693599 mV (at most 3) at ff_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.6936 to 3.6936, 2 outside
   * - ss_bcs_hot_lo
     - cutoff
     - met on the schematic: 1.019542 x nominal (at least 0.7, at most 1.35) at ss_bcs_hot_lo fc_mhz=4; 2 values from 1.0195 to 1.0264
   * - ss_bcs_hot_lo
     - rejection
     - met on the schematic: 69.57972 dB (at least 40) at ss_bcs_hot_lo fc_mhz=1; 2 values from 69.58 to 71.37
   * - ss_bcs_hot_lo
     - dc_gain
     - met on the schematic: -0.5102408 dB (at least -1, at most 1) at ss_bcs_hot_lo fc_mhz=4; 2 values from -0.51024 to -0.51016
   * - ss_bcs_hot_lo
     - thd
     - met on the schematic: -43.6793 dBc (at most -38) at ss_bcs_hot_lo fc_mhz=4; 2 values from -45.445 to -43.679
   * - ss_bcs_hot_lo
     - cmfb_pm
     - met on the schematic: 64.2401 deg (at least 45) at ss_bcs_hot_lo fc_mhz=1; 2 values from 64.24 to 70.521
   * - ss_bcs_hot_lo
     - buffer_pm_dm
     - met on the schematic: 77.9249 deg (at least 45) at ss_bcs_hot_lo fc_mhz=1; 2 values from 77.925 to 78.608
   * - ss_bcs_hot_lo
     - buffer_pm_cm
     - met on the schematic: 56.4208 deg (at least 45) at ss_bcs_hot_lo fc_mhz=1; 2 values from 56.421 to 58.26
   * - ss_bcs_hot_lo
     - offset
     - met on the schematic: 3.064334 mV (at most 6) at ss_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.0643 to 3.0643
   * - ss_bcs_hot_lo
     - offset_stretch
     - missed on the schematic: 3.064334 mV (at most 3) at ss_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.0643 to 3.0643, 2 outside
   * - ss_bcs_hot_hi
     - cutoff
     - met on the schematic: 1.030425 x nominal (at least 0.7, at most 1.35) at ss_bcs_hot_hi fc_mhz=1; 2 values from 1.0231 to 1.0304
   * - ss_bcs_hot_hi
     - rejection
     - met on the schematic: 69.59572 dB (at least 40) at ss_bcs_hot_hi fc_mhz=1; 2 values from 69.596 to 71.246
   * - ss_bcs_hot_hi
     - dc_gain
     - met on the schematic: -0.3646338 dB (at least -1, at most 1) at ss_bcs_hot_hi fc_mhz=4; 2 values from -0.36463 to -0.36455
   * - ss_bcs_hot_hi
     - thd
     - met on the schematic: -45.5106 dBc (at most -38) at ss_bcs_hot_hi fc_mhz=4; 2 values from -47.98 to -45.511
   * - ss_bcs_hot_hi
     - cmfb_pm
     - met on the schematic: 64.2033 deg (at least 45) at ss_bcs_hot_hi fc_mhz=1; 2 values from 64.203 to 69.379
   * - ss_bcs_hot_hi
     - buffer_pm_dm
     - met on the schematic: 77.6259 deg (at least 45) at ss_bcs_hot_hi fc_mhz=1; 2 values from 77.626 to 78.253
   * - ss_bcs_hot_hi
     - buffer_pm_cm
     - met on the schematic: 55.9314 deg (at least 45) at ss_bcs_hot_hi fc_mhz=1; 2 values from 55.931 to 57.686
   * - ss_bcs_hot_hi
     - offset
     - met on the schematic: 3.077748 mV (at most 6) at ss_bcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.0777 to 3.0777
   * - ss_bcs_hot_hi
     - offset_stretch
     - missed on the schematic: 3.077748 mV (at most 3) at ss_bcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.0777 to 3.0777, 2 outside
   * - ss_bcs_cold_lo
     - cutoff
     - met on the schematic: 1.227119 x nominal (at least 0.7, at most 1.35) at ss_bcs_cold_lo fc_mhz=1; 2 values from 1.2259 to 1.2271
   * - ss_bcs_cold_lo
     - rejection
     - met on the schematic: 63.52693 dB (at least 40) at ss_bcs_cold_lo fc_mhz=1; 2 values from 63.527 to 64.108
   * - ss_bcs_cold_lo
     - dc_gain
     - met on the schematic: -0.4123151 dB (at least -1, at most 1) at ss_bcs_cold_lo fc_mhz=4; 2 values from -0.41232 to -0.41225
   * - ss_bcs_cold_lo
     - thd
     - met on the schematic: -55.8102 dBc (at most -38) at ss_bcs_cold_lo fc_mhz=4; 2 values from -56.511 to -55.81
   * - ss_bcs_cold_lo
     - cmfb_pm
     - met on the schematic: 62.5655 deg (at least 45) at ss_bcs_cold_lo fc_mhz=4; 2 values from 62.566 to 66.631
   * - ss_bcs_cold_lo
     - buffer_pm_dm
     - met on the schematic: 76.7346 deg (at least 45) at ss_bcs_cold_lo fc_mhz=1; 2 values from 76.735 to 77.641
   * - ss_bcs_cold_lo
     - buffer_pm_cm
     - met on the schematic: 54.2592 deg (at least 45) at ss_bcs_cold_lo fc_mhz=1; 2 values from 54.259 to 56.316
   * - ss_bcs_cold_lo
     - offset
     - met on the schematic: 3.298855 mV (at most 6) at ss_bcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.2988 to 3.2989
   * - ss_bcs_cold_lo
     - offset_stretch
     - missed on the schematic: 3.298855 mV (at most 3) at ss_bcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.2988 to 3.2989, 2 outside
   * - ss_bcs_cold_hi
     - cutoff
     - met on the schematic: 1.232914 x nominal (at least 0.7, at most 1.35) at ss_bcs_cold_hi fc_mhz=1; 2 values from 1.2302 to 1.2329
   * - ss_bcs_cold_hi
     - rejection
     - met on the schematic: 63.48647 dB (at least 40) at ss_bcs_cold_hi fc_mhz=1; 2 values from 63.486 to 63.99
   * - ss_bcs_cold_hi
     - dc_gain
     - met on the schematic: -0.3623055 dB (at least -1, at most 1) at ss_bcs_cold_hi fc_mhz=4; 2 values from -0.36231 to -0.36224
   * - ss_bcs_cold_hi
     - thd
     - met on the schematic: -56.1421 dBc (at most -38) at ss_bcs_cold_hi fc_mhz=4; 2 values from -56.723 to -56.142
   * - ss_bcs_cold_hi
     - cmfb_pm
     - met on the schematic: 61.3797 deg (at least 45) at ss_bcs_cold_hi fc_mhz=4; 2 values from 61.38 to 66.699
   * - ss_bcs_cold_hi
     - buffer_pm_dm
     - met on the schematic: 76.3823 deg (at least 45) at ss_bcs_cold_hi fc_mhz=1; 2 values from 76.382 to 77.233
   * - ss_bcs_cold_hi
     - buffer_pm_cm
     - met on the schematic: 53.5463 deg (at least 45) at ss_bcs_cold_hi fc_mhz=1; 2 values from 53.546 to 55.51
   * - ss_bcs_cold_hi
     - offset
     - met on the schematic: 3.309605 mV (at most 6) at ss_bcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.3096 to 3.3096
   * - ss_bcs_cold_hi
     - offset_stretch
     - missed on the schematic: 3.309605 mV (at most 3) at ss_bcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.3096 to 3.3096, 2 outside
   * - ff_bcs_hot_lo
     - cutoff
     - met on the schematic: 1.041756 x nominal (at least 0.7, at most 1.35) at ff_bcs_hot_lo fc_mhz=1; 2 values from 1.0195 to 1.0418
   * - ff_bcs_hot_lo
     - rejection
     - met on the schematic: 68.83301 dB (at least 40) at ff_bcs_hot_lo fc_mhz=1; 2 values from 68.833 to 70.823
   * - ff_bcs_hot_lo
     - dc_gain
     - met on the schematic: -0.5333277 dB (at least -1, at most 1) at ff_bcs_hot_lo fc_mhz=4; 2 values from -0.53333 to -0.5333
   * - ff_bcs_hot_lo
     - thd
     - met on the schematic: -40.0852 dBc (at most -38) at ff_bcs_hot_lo fc_mhz=4; 2 values from -41.28 to -40.085
   * - ff_bcs_hot_lo
     - cmfb_pm
     - met on the schematic: 64.3567 deg (at least 45) at ff_bcs_hot_lo fc_mhz=1; 2 values from 64.357 to 69.344
   * - ff_bcs_hot_lo
     - buffer_pm_dm
     - met on the schematic: 77.6814 deg (at least 45) at ff_bcs_hot_lo fc_mhz=1; 2 values from 77.681 to 78.355
   * - ff_bcs_hot_lo
     - buffer_pm_cm
     - met on the schematic: 55.8995 deg (at least 45) at ff_bcs_hot_lo fc_mhz=1; 2 values from 55.9 to 57.696
   * - ff_bcs_hot_lo
     - offset
     - met on the schematic: 3.114895 mV (at most 6) at ff_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.1149 to 3.1149
   * - ff_bcs_hot_lo
     - offset_stretch
     - missed on the schematic: 3.114895 mV (at most 3) at ff_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.1149 to 3.1149, 2 outside
   * - ss_wcs_cold_hi
     - cutoff
     - met on the schematic: 0.9130594 x nominal (at least 0.7, at most 1.35) at ss_wcs_cold_hi fc_mhz=1; 2 values from 0.91306 to 0.92783
   * - ss_wcs_cold_hi
     - rejection
     - met on the schematic: 72.94266 dB (at least 40) at ss_wcs_cold_hi fc_mhz=4; 2 values from 72.943 to 73.831
   * - ss_wcs_cold_hi
     - dc_gain
     - met on the schematic: -0.3454296 dB (at least -1, at most 1) at ss_wcs_cold_hi fc_mhz=4; 2 values from -0.34543 to -0.34533
   * - ss_wcs_cold_hi
     - thd
     - met on the schematic: -56.0541 dBc (at most -38) at ss_wcs_cold_hi fc_mhz=4; 2 values from -56.508 to -56.054
   * - ss_wcs_cold_hi
     - cmfb_pm
     - met on the schematic: 57.2175 deg (at least 45) at ss_wcs_cold_hi fc_mhz=4; 2 values from 57.218 to 72.759
   * - ss_wcs_cold_hi
     - buffer_pm_dm
     - met on the schematic: 78.2746 deg (at least 45) at ss_wcs_cold_hi fc_mhz=1; 2 values from 78.275 to 78.962
   * - ss_wcs_cold_hi
     - buffer_pm_cm
     - met on the schematic: 55.0543 deg (at least 45) at ss_wcs_cold_hi fc_mhz=1; 2 values from 55.054 to 56.801
   * - ss_wcs_cold_hi
     - offset
     - met on the schematic: 3.638558 mV (at most 6) at ss_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.6385 to 3.6386
   * - ss_wcs_cold_hi
     - offset_stretch
     - missed on the schematic: 3.638558 mV (at most 3) at ss_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.6385 to 3.6386, 2 outside

What it shows: every binding row holds at every crossing. The DC gain that
failed at ff, 85 C with wcs passives (-1.16 and -1.20 dB before the repairs) reads
-0.905 dB at 1.08 V and -0.912 dB at 1.32 V, and the cutoff there is 0.751 of
nominal at the least. THD is least at ff, 85 C, bcs passives and 1.08 V:
-40.1 dBc in the 1 MHz range against -38 dBc. The offset stretch row (3 mV)
is missed at every crossing (3.06 to 3.69 mV); it binds nothing there. The
headroom bench still finds the NMOS cascode ``Mnc`` below its Vdsat at the fast
crossings (-104 mV at ff, 85 C, wcs, 1.32 V, the least; -38 to -57 mV at the
others with fast MOS), which stood in signoff/pending as
``headroom:nmos_cascode`` and is now part of the project row
``lazgmc:spec:headroom``; at the slow crossings every device keeps 0.9 mV or
more. An earlier run of the same target on commit 476827e had two mismatch
samples of the offset bench with no operating point (ff, -40 C, wcs, 1.08 V,
sample 22; ss, -40 C, bcs, 1.32 V, sample 8); the design notes give the cause
and the fix (``rshunt``), and this run has none.


Range change
------------

Command: ``make range-change`` (``signoff sim records/range_change.toml
range_change --corner ss_cold --at tchange=30e-6,1.5e-3``), on commit 5d2532b,
2026-12-25. The filter powers up in the 4 MHz range with a 50 kHz tone of
200 mVpp differential at its input; at ``tchange`` the range goes to 1 MHz and
40 us later back to 4 MHz. For each node the table gives the largest step of
its common mode from the level before the change, and the last time it is
10 mV or more from its level at the end of the 40 us (0 where it never is). The
plate voltages are those of biquad_b's switched plates (schematic) just before
the change.

.. list-table::
   :header-rows: 1

   * - change at, us
     - node
     - to 1 MHz: step, mV
     - recovery, us
     - back to 4 MHz: step, mV
     - recovery, us
   * - 30
     - xa
     - -487
     - 2.369
     - -0.9823
     - 0
   * - 30
     - ya
     - -521
     - 1.949
     - -4.553
     - 0
   * - 30
     - xb
     - -485.7
     - 1.509
     - -2.093
     - 0
   * - 30
     - yb
     - -474.8
     - 1.689
     - -1.141
     - 0
   * - 30
     - out
     - -402.6
     - 1.689
     - -1.145
     - 0
   * - 30
     - plates xb, yb (mV before the change)
     - 625.4
     - 636.8
     - 
     - 
   * - 1500
     - xa
     - -60.15
     - 0.4651
     - -0.9827
     - 0
   * - 1500
     - ya
     - -8.745
     - 0
     - -4.564
     - 0
   * - 1500
     - xb
     - -8.066
     - 0
     - -2.102
     - 0
   * - 1500
     - yb
     - -7.994
     - 0
     - -1.146
     - 0
   * - 1500
     - out
     - -8.33
     - 0
     - -1.152
     - 0
   * - 1500
     - plates xb, yb (mV before the change)
     - 11
     - 9.067
     - 
     -


What it shows: a change 30 us after power-up finds the floating plates near the
nodes' common mode (about 0.63 V), so closing the switches pulls every node
down by 0.40 to 0.52 V; the common-mode loops bring them back within 2.4 us. By
1.5 ms the keepers have taken the plates to about 10 mV, and the same change
moves the nodes by 60 mV or less (xa) and 9 mV or less elsewhere. The keepers
stay as sized (0.15/20 um, gated from vbn): a stronger keeper would discharge
the plates sooner but loads the 4 MHz range through the switched caps (design
notes, "Plate keepers loading the 4 MHz range"), while the step after an early
change is set by the common-mode loops and is over in 2.4 us.

Stretch attempts
----------------

Commands: ``signoff sim signoff/lazgmc.toml offset --corner tt --samples 30
--schematic``, ``signoff sim signoff/lazgmc.toml noise --corner ss_hot
--schematic`` and, where the loop changed, ``signoff sim signoff/lazgmc.toml
cmfb --corner C --schematic`` at tt, ss_cold and ff_cold, each in a scratch copy
of commit a6f6775 with only the rows named below changed (``make size`` reports
no device off its row in each copy), 2026-12-25. These runs simulate every
block from its schematic, biquad_a too, so they compare with each other and not
with the extracted figures of the README (offset 3.31 mV at tt, noise
253.4 uVrms at ss_hot). The offset is the sigma of 30 fixed-seed samples, which
itself scatters by about 13% (one sigma) from one set of seeds to another.

.. list-table::
   :header-rows: 1

   * - attempt
     - rows changed (in every gm unit, and where named in bias and cmfb)
     - offset sigma at tt, mV (at most 3)
     - noise at ss_hot, uVrms (at most 250)
     - least cmfb margin, deg (at least 45)
   * - none (a6f6775)
     - none
     - 3.131
     - 249.69
     - not run here
   * - 1
     - loads ``Mp`` and ``Mpf`` at L = 3 um (W 31.87 um in 9 fingers, 21.24 um
       in 6); the bias and cmfb mirrors at L = 2 um
     - 3.058
     - 243.15
     - not run
   * - 2
     - loads at L = 5 um (W 52.89 um in 15 fingers, 35.26 um in 10); mirrors at
       L = 2 um
     - 2.730
     - 239.77
     - not run
   * - 3
     - loads at L = 5 um (``Mp`` 52.89 um in 11, ``Mpf`` 35.26 um in 7), with
       the mirrors that set their current matched to them: bias ``Mpr``,
       ``Mps`` at L = 5 um (44.08 um in 9) and cmfb ``Md1``, ``Md2`` at
       L = 5 um (12.9 um in 3)
     - 2.479
     - 239.17
     - 37.0 (tt), 35.4 (ss_cold), 35.8 (ff_cold), 38.6 (ss_hot), all in the
       4 MHz range: missed
   * - 4
     - ``Mp`` and the bias mirrors ``Mpr``, ``Mps`` at L = 5 um as in
       attempt 3; ``Mpf`` and ``Md1``, ``Md2`` kept at L = 2 um
     - 3.231
     - 243.91
     - 62.1 (tt), 58.8 (ss_cold), 59.9 (ff_cold), all in the 4 MHz range:
       met

Attempt 3 also ran the ac bench at the five corners: the cutoff stayed within
0.776 to 1.350 of nominal (1.3497 at ff_cold in the 4 MHz range, on the edge of
the 1.35 limit) and the DC gain within -0.34 to -0.52 dB. ``make layout`` of
attempt 3 stops at the top cell ("vcmfb of g1 meets the vdd stub at x
234.31"): the gm unit's load row grows about four times, to a cell about 400 um
wide.

What it shows: only longer loads move the offset far enough, and only with the
feedback load ``Mpf`` and the cmfb pair long as well (attempts 2 and 3). That
load and pair raise the gate area on the common-mode loop's output about six
times (``Mpf`` 28.5 to 176 um2, ``Md1`` 10.3 to 64.5 um2 in the sizing rows),
which takes the least cmfb margin in the 4 MHz range from 58.8 to 62.1 degrees
(attempt 4) to 35 to 39 degrees, below the binding 45. With ``Mpf`` and the cmfb pair short
(attempt 4) the loop keeps its margin but the offset is back where it started:
the feedback load and the pair that drives it carry as much of the load
mismatch as ``Mp``. The noise row is met on the schematic in every attempt and
without one (249.69 uVrms); the extracted core adds the drawn wiring and reads
253.4 uVrms. No attempt is taken into the drawn core: each needs the gm unit's
load row folded into a new floorplan, and attempt 3 a compensated cmfb loop, and
both stretch rows stay printed as missed.

Later figures: after the one-finger-width repair of the cmfb-to-gm mirror and
the mirrored routing of biquad_a's halves (design review R31 and R32), the CI
run on commit 8075063 (extracted core and bias) reads the offset sigma at
2.96 mV at tt, so the offset stretch row is now met, and the noise at
253.7 uVrms at ss_hot, still missed. Which of the two repairs moved the offset
was not run apart.

Model records
-------------

Command: ``make model-records`` (``tclsh records/model_records.tcl``), on commit
ef7e52c in the clean clone of the README's CI run, 2026-12-26. The script runs
the ``model`` bench at tt, takes the parameter file it wrote for each range
(block simulations with the extracted core and bias), and runs the model in
Icarus. The transistor figures beside them come from the same ``model`` bench
run (THD) and from the ``noise`` bench at tt (1 MHz band) and a copy of it
swept to 5 MHz (4 MHz band). Tables are typed out by the script.

THD at fc/5 against amplitude, 1 MHz range (model; the transistors read -51.16 dBc at 200 mVpp, the model -53.66 dBc)

.. list-table::
   :header-rows: 1

   * - input, Vpp differential
     - output, Vpp differential
     - THD, dBc
     - H3, dBc
     - H5, dBc
   * - 0.040
     - 0.0373
     - -84.24
     - -84.24
     - -154.58
   * - 0.080
     - 0.0746
     - -72.16
     - -72.16
     - -130.49
   * - 0.114
     - 0.1063
     - -65.97
     - -65.97
     - -118.17
   * - 0.160
     - 0.1490
     - -59.99
     - -59.99
     - -106.36
   * - 0.228
     - 0.2120
     - -53.66
     - -53.66
     - -93.99
   * - 0.300
     - 0.2783
     - -48.63
     - -48.63
     - -84.36
   * - 0.400
     - 0.3695
     - -43.14
     - -43.14
     - -74.15
   * - 0.500
     - 0.4590
     - -38.61
     - -38.62
     - -66.06

1% THD at 0.429 Vpp differential at the output (interpolated on log amplitude).

THD at fc/5 against amplitude, 4 MHz range (model; the transistors read -50.04 dBc at 200 mVpp, the model -53.78 dBc)

.. list-table::
   :header-rows: 1

   * - input, Vpp differential
     - output, Vpp differential
     - THD, dBc
     - H3, dBc
     - H5, dBc
   * - 0.040
     - 0.0363
     - -84.36
     - -84.36
     - -155.36
   * - 0.080
     - 0.0725
     - -72.29
     - -72.29
     - -131.26
   * - 0.114
     - 0.1033
     - -66.09
     - -66.09
     - -118.95
   * - 0.160
     - 0.1448
     - -60.12
     - -60.12
     - -107.14
   * - 0.228
     - 0.2061
     - -53.78
     - -53.78
     - -94.77
   * - 0.300
     - 0.2705
     - -48.75
     - -48.75
     - -85.14
   * - 0.400
     - 0.3590
     - -43.26
     - -43.27
     - -74.94
   * - 0.500
     - 0.4459
     - -38.75
     - -38.75
     - -66.88

1% THD at 0.420 Vpp differential at the output (interpolated on log amplitude).

Two tones at 0.45 fc and 0.55 fc (model)

.. list-table::
   :header-rows: 1

   * - range, MHz
     - each tone in, Vpp
     - each tone out, Vpp
     - IM3 at 0.35 fc, dBc
     - IM3 at 0.65 fc, dBc
     - output IP3, Vpp (extrapolated)
   * - 1
     - 0.114
     - 0.1067
     - -58.80
     - -54.76
     - 2.50
   * - 1
     - 0.228
     - 0.2114
     - -46.04
     - -41.71
     - 2.33
   * - 1
     - 0.400
     - 0.3585
     - -30.99
     - -24.69
     - 1.48
   * - 4
     - 0.114
     - 0.1052
     - -58.58
     - -54.50
     - 2.43
   * - 4
     - 0.228
     - 0.2084
     - -45.81
     - -41.45
     - 2.27
   * - 4
     - 0.400
     - 0.3528
     - -30.77
     - -24.50
     - 1.45

Tone at fc/5 and blocker at 8 fc together, 200 mVpp each, 16384 points over 160 / fc (model)

.. list-table::
   :header-rows: 1

   * - range, MHz
     - tone gain, dB
     - blocker gain, dB
     - largest other line below fc, dBc
     - largest other line up to 51 fc, dBc
   * - 1
     - -0.656
     - -74.05
     - -55.49 at 0.6 MHz
     - -55.49 at 0.6 MHz
   * - 4
     - -0.903
     - -75.73
     - -55.59 at 2.4 MHz
     - -55.59 at 2.4 MHz

Range and enable events with a 200 mVpp tone at 200 kHz in, parameters of the 1 MHz run (model)

.. list-table::
   :header-rows: 1

   * - event at, us
     - event
     - output after, Vpp
     - settled within 1 mV peak by the end of period, us
   * - 0
     - enable, 1 MHz range
     - 0.1862
     - 10
   * - 30
     - range to 4 MHz
     - 0.1797
     - 5
   * - 60
     - range to 1 MHz
     - 0.1862
     - 10
   * - 90
     - enable low
     - 0.0000
     - 5
   * - 100
     - enable high
     - 0.1862
     - 10

Dynamic range at tt: input at 1% THD (model) against the input-referred noise (transistors, extracted core)

.. list-table::
   :header-rows: 1

   * - range, MHz
     - noise band
     - noise, uVrms
     - input at 1% THD, Vpp differential
     - dynamic range, dB
   * - 1
     - 1 kHz to 1 MHz
     - 182.7
     - 0.452
     - 58.8
   * - 4
     - 1 kHz to 4 MHz
     - 340.8
     - 0.442
     - 53.2

What it shows: the model passes 1% THD at about 0.425 Vpp differential out in
both ranges (0.429 and 0.420 Vpp), with the third harmonic rising 2 dB per dB of
signal as a cubic term should. At 200 mVpp the transistors read 2.5 dB (1 MHz)
and 3.7 dB (4 MHz) more distortion than the model (design notes, "Model THD
short of the transistors'"). With the third harmonic growing as the square of
the amplitude, the transistors' own 1% point would lie near 0.37 Vpp (1 MHz)
and 0.34 Vpp (4 MHz) if the gap holds, and the dynamic ranges above are 1 to
2 dB optimistic. The two third-order products of the two-tone test differ by
about 4 dB, most likely because they arise at inner nodes and reach the output
with different gain at 0.35 fc and 0.65 fc; each grows by 3 dB per dB of tone
(2 dB relative to the tones), as a cubic term should. With the blocker at 8 fc
beside the tone, the blocker leaves at -74.1 dB (1 MHz) and -75.7 dB (4 MHz),
and the largest other line is the tone's third harmonic; no mixing product of
tone and blocker comes above it. The range change and the enable toggle settle
in one or two periods of the tone: the model keeps each node's voltage across a
change of its capacitance, so it shows the filter's own transient only. The
charge that the switched plates bring to the nodes in the transistors is in the
range-change record above (``make range-change``), and the enable start-up of
the transistors is the ``main`` bench's ``settle_us`` in the README's CI run.

Buffer cascode attempts
-----------------------

Commands: ``signoff sim signoff/lazgmc.toml headroom`` (five corners),
``signoff sim signoff/lazgmc.toml buffer --corner ss_hot,ff_hot,tt`` and
``signoff sim signoff/lazgmc.toml offset --corner tt --samples 30``, each in a
scratch copy of commit b2328fe with only the named rows and sheet sizes changed
(``make size`` reports no device off its row in each copy), extracted core,
2026-12-25. Without a change, the ``headroom`` bench on that commit reads the
buffer cascodes at -17.7 (tt), -37.4 (ss_cold), -45.9 (ss_hot), +1.8 (ff_cold)
and -57.1 mV (ff_hot), the buffer's closed-loop bandwidth is 41.7 MHz at ss_hot
and the offset sigma 3.31 mV at tt (CI run on commit 6a8969c).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - least buffer VDS - Vdsat, mV (tt / ss_cold / ss_hot / ff_cold / ff_hot)
     - closed-loop bandwidth at ss_hot, MHz
     - offset sigma at tt, mV
   * - 1
     - input and feedback devices ``Mbi``, ``Mbf`` at L = 1 um (22.88 um in 5
       fingers, gm/ID 18)
     - -17.8 / -37.0 / -45.6 / +1.8 / -57.2
     - 45.8
     - 3.44
   * - 2
     - ``Mbi``, ``Mbf`` at L = 0.5 um (12.7 um in 3 fingers)
     - -18.0 / -36.4 / -45.1 / +1.7 / -57.2
     - 46.8
     - 3.93
   * - 3
     - as attempt 2, with ``Rbc`` halved to 7 um, so vbbc sits 18 mV over
       vbnc instead of 36 mV
     - -3.5 / -25.1 / -32.0 / +15.4 / -44.1
     - 46.8
     - 3.93

What it shows: a shorter input device raises its VGS (0.30 V at L = 2 um, 0.35 V
at L = 0.5 um at tt, from the tables) and that goes to the feedback device
``Mbf`` alone (at ff_hot from -6.9 to +31 mV or more), because vbbc fixes the
drain of ``Mbf`` and the output fixes the drain of the cascode. Lowering vbbc
then hands part of it to the cascodes, but at ff_hot the input device and
cascode together are still about 40 mV short, and the smaller input devices cost
0.6 mV of offset sigma. No attempt is taken into the circuit; the pending row
``headroom:buffer_cascode`` held its best figure, -44.1 mV at ff_hot
(attempt 3), and the project row ``lazgmc:spec:headroom`` now holds it.

Gm stack attempts
-----------------

Commands: ``signoff sim signoff/lazgmc.toml headroom`` at the five corners and
``signoff sim signoff/lazgmc.toml thd --corner ff_hot``, on commit 75e90df
with only the named resistor lengths of cells/bias.sch changed, extracted core
(the headroom bench takes its operating point from the core's schematic, since
the extraction adds capacitance only), 2026-12-25. Without a change the unit's
devices at ff_hot read, as VDS less Vdsat: tail ``Mt`` +8.2 mV, input ``Min``
+48.8 mV, cascode ``Mnc`` -55.8 mV, loads ``Mp`` +35.6 mV and PMOS cascode
``Mpc`` +441 mV, and THD at ff_hot is -43.2 dBc (1 MHz) and -42.1 dBc (4 MHz).
The least margin of every device, the buffer's included, reads -20.8 (tt),
-41.6 (ss_cold), -50.6 (ss_hot), -2.3 (ff_cold) and -60.3 mV (ff_hot).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - gm unit at ff_hot, mV (Mt / Min / Mnc)
     - least of every device, mV (tt / ss_cold / ss_hot / ff_cold / ff_hot)
     - THD at ff_hot, dBc (1 / 4 MHz)
   * - 1
     - ``Rb`` 40 to 48 um, so vcm rises 37 to 44 mV (0.627 V at tt)
     - +38.6 / +19.8 / -25.3
     - +14.6 / -42.3 / -51.3 / +30.1 / -29.3
     - -40.2 / -38.4
   * - 2
     - as attempt 1, with ``Rnc`` 182 to 196 um, so the input drains rise with
       the sources
     - +39.6 / +47.9 / -55.1
     - -17.9 / -59.2 / -73.7 / -0.5 / -59.7
     - -42.8 / -41.9

What it shows: a higher vcm moves VDS into the tail and the cascode, both from
the input device (the input drains are held from vss by ``Rnc``), and the input
device's VDS is what THD follows at ff_hot: 29 mV less of it costs 3.7 dB,
leaving 0.4 dB to the -38 dBc row. Raising the input drains with the sources
(attempt 2) keeps THD and gives the tails 31 mV more, but the taller cascode
line takes the PMOS source ``Mpn`` of the vbbc line to -22 mV at ss_cold and
ss_hot. In the 4 MHz range at ff_hot the input device's VGS (0.363 V) is 7 mV
short of its own Vdsat and the cascode's together, so no split of it between
the two gives both 50 mV. Neither attempt is taken into the circuit; the row
``lazgmc:spec:headroom`` stays open with the figures of the unchanged circuit.
