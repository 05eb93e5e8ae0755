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
buffer, offset with 30 fixed-seed samples, and headroom, four corners at a
time), on commit fe4e834, 2026-12-26, 29 minutes on 8 cores. The corners are
those of the record below. biquad_a and the bias are simulated from their
extractions, the other blocks from their schematics.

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
     - -0.6418 / -0.6418
     - 0.7588 / 0.7372
     - 80.22 / 80.8
     - -45.65 / -45.67
     - 69.96 / 63.51
     - 42.92 / 42.92
     - 3.16 / 3.16
     - -99.15
     - 6.914
   * - ff_wcs_hot_hi
     - -0.6293 / -0.6294
     - 0.7581 / 0.7353
     - 80.18 / 80.74
     - -48.5 / -48.48
     - 70.01 / 62.73
     - 43.8 / 43.8
     - 3.17 / 3.17
     - -103.4
     - 5.179
   * - ff_wcs_cold_lo
     - -0.153 / -0.1531
     - 0.9185 / 0.9055
     - 74.68 / 73.45
     - -48.28 / -48.21
     - 72.51 / 57.49
     - 64.08 / 64.08
     - 3.37 / 3.37
     - -33.61
     - 6.633
   * - ff_wcs_cold_hi
     - -0.1749 / -0.175
     - 0.9169 / 0.9004
     - 74.63 / 73.46
     - -49.39 / -50.73
     - 72.65 / 56.65
     - 65.51 / 65.51
     - 3.38 / 3.38
     - -43.6
     - 5.205
   * - ss_bcs_hot_lo
     - -0.2989 / -0.2991
     - 1.034 / 1.019
     - 70.94 / 72.76
     - -46.5 / -44.51
     - 63.94 / 69.66
     - 47.14 / 47.14
     - 2.83 / 2.83
     - -10.63
     - 2.696
   * - ss_bcs_hot_hi
     - -0.118 / -0.1182
     - 1.037 / 1.023
     - 70.97 / 72.65
     - -49.81 / -46.54
     - 63.9 / 68.52
     - 48.59 / 48.59
     - 2.84 / 2.84
     - -7.559
     - 2.791
   * - ss_bcs_cold_lo
     - -0.1178 / -0.1178
     - 1.228 / 1.21
     - 65 / 65.62
     - -55.64 / -54.67
     - 65.98 / 63.35
     - 71.77 / 71.77
     - 2.97 / 2.97
     - 39.73
     - 4.198
   * - ss_bcs_cold_hi
     - -0.06637 / -0.0664
     - 1.233 / 1.215
     - 64.97 / 65.51
     - -56.49 / -55.69
     - 66.04 / 61.99
     - 73.54 / 73.54
     - 2.98 / 2.98
     - 46.86
     - 2.208
   * - ff_bcs_hot_lo
     - -0.324 / -0.324
     - 1.043 / 1.01
     - 70.18 / 72.27
     - -41.24 / -39.98
     - 64.17 / 68.82
     - 48.83 / 48.83
     - 2.9 / 2.9
     - -60.46
     - 2.924
   * - ss_wcs_cold_hi
     - -0.03407 / -0.03412
     - 0.9115 / 0.9113
     - 75.28 / 73.79
     - -55.3 / -54.17
     - 72.02 / 57.54
     - 61.98 / 61.98
     - 3.31 / 3.31
     - 33.61
     - 5.484

.. list-table::
   :header-rows: 1

   * - corner
     - row
     - what signoff sim printed
   * - ff_wcs_hot_lo
     - cutoff
     - met on the schematic: 0.7372545 x nominal (at least 0.7, at most 1.35) at ff_wcs_hot_lo fc_mhz=4; 2 values from 0.73725 to 0.75875
   * - ff_wcs_hot_lo
     - rejection
     - met on the schematic: 80.21758 dB (at least 40) at ff_wcs_hot_lo fc_mhz=1; 2 values from 80.218 to 80.797
   * - ff_wcs_hot_lo
     - dc_gain
     - met on the schematic: -0.6418351 dB (at least -1, at most 1) at ff_wcs_hot_lo fc_mhz=4; 2 values from -0.64184 to -0.64176
   * - ff_wcs_hot_lo
     - trim_fc_code0
     - missed on the schematic: -1.233235 % (at least -1, at most 1) at ff_wcs_hot_lo fc_mhz=1; 2 values from -1.2332 to -0.68057, 1 outside
   * - ff_wcs_hot_lo
     - trim_fc_code127
     - met on the schematic: 0.8963808 % (at least -1, at most 1) at ff_wcs_hot_lo fc_mhz=4; 2 values from 0.83706 to 0.89638
   * - ff_wcs_hot_lo
     - trim_q_a_code0
     - met on the schematic: -0.7116994 % (at least -2, at most 2) at ff_wcs_hot_lo fc_mhz=1; 2 values from -0.7117 to -0.031928
   * - ff_wcs_hot_lo
     - trim_q_a_code127
     - met on the schematic: 0.7636654 % (at least -2, at most 2) at ff_wcs_hot_lo fc_mhz=4; 2 values from 0.69756 to 0.76367
   * - ff_wcs_hot_lo
     - trim_q_b_code0
     - met on the schematic: -1.56795 % (at least -2, at most 2) at ff_wcs_hot_lo fc_mhz=1; 2 values from -1.5679 to -0.64461
   * - ff_wcs_hot_lo
     - trim_q_b_code127
     - met on the schematic: 1.107039 % (at least -2, at most 2) at ff_wcs_hot_lo fc_mhz=1; 2 values from 1.0444 to 1.107
   * - ff_wcs_hot_lo
     - thd
     - met on the schematic: -45.6482 dBc (at most -38) at ff_wcs_hot_lo fc_mhz=1; 2 values from -45.675 to -45.648
   * - ff_wcs_hot_lo
     - cmfb_pm
     - met on the schematic: 63.5121 deg (at least 45) at ff_wcs_hot_lo fc_mhz=4; 2 values from 63.512 to 69.963
   * - ff_wcs_hot_lo
     - buffer_pm_dm
     - met on the schematic: 79.5043 deg (at least 45) at ff_wcs_hot_lo fc_mhz=1; 2 values from 79.504 to 79.916
   * - ff_wcs_hot_lo
     - buffer_pm_cm
     - met on the schematic: 56.8465 deg (at least 45) at ff_wcs_hot_lo fc_mhz=1; 2 values from 56.846 to 58.068
   * - ff_wcs_hot_lo
     - offset
     - met on the schematic: 3.161887 mV (at most 6) at ff_wcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.1619 to 3.1619
   * - ff_wcs_hot_lo
     - offset_stretch
     - missed on the schematic: 3.161887 mV (at most 3) at ff_wcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.1619 to 3.1619, 2 outside
   * - ff_wcs_hot_lo
     - headroom
     - missed on the schematic: -99.1461 mV (at least 50) at ff_wcs_hot_lo
   * - ff_wcs_hot_hi
     - cutoff
     - met on the schematic: 0.7353302 x nominal (at least 0.7, at most 1.35) at ff_wcs_hot_hi fc_mhz=4; 2 values from 0.73533 to 0.7581
   * - ff_wcs_hot_hi
     - rejection
     - met on the schematic: 80.18078 dB (at least 40) at ff_wcs_hot_hi fc_mhz=1; 2 values from 80.181 to 80.738
   * - ff_wcs_hot_hi
     - dc_gain
     - met on the schematic: -0.6293574 dB (at least -1, at most 1) at ff_wcs_hot_hi fc_mhz=4; 2 values from -0.62936 to -0.62929
   * - ff_wcs_hot_hi
     - trim_fc_code0
     - missed on the schematic: -1.234955 % (at least -1, at most 1) at ff_wcs_hot_hi fc_mhz=1; 2 values from -1.235 to -0.82684, 1 outside
   * - ff_wcs_hot_hi
     - trim_fc_code127
     - met on the schematic: 0.9684437 % (at least -1, at most 1) at ff_wcs_hot_hi fc_mhz=4; 2 values from 0.835 to 0.96844
   * - ff_wcs_hot_hi
     - trim_q_a_code0
     - met on the schematic: -0.6800845 % (at least -2, at most 2) at ff_wcs_hot_hi fc_mhz=1; 2 values from -0.68008 to -0.12378
   * - ff_wcs_hot_hi
     - trim_q_a_code127
     - met on the schematic: 0.7704234 % (at least -2, at most 2) at ff_wcs_hot_hi fc_mhz=4; 2 values from 0.66111 to 0.77042
   * - ff_wcs_hot_hi
     - trim_q_b_code0
     - met on the schematic: -1.565155 % (at least -2, at most 2) at ff_wcs_hot_hi fc_mhz=1; 2 values from -1.5652 to -0.83241
   * - ff_wcs_hot_hi
     - trim_q_b_code127
     - met on the schematic: 1.095367 % (at least -2, at most 2) at ff_wcs_hot_hi fc_mhz=4; 2 values from 1.0732 to 1.0954
   * - ff_wcs_hot_hi
     - thd
     - met on the schematic: -48.4846 dBc (at most -38) at ff_wcs_hot_hi fc_mhz=4; 2 values from -48.502 to -48.485
   * - ff_wcs_hot_hi
     - cmfb_pm
     - met on the schematic: 62.7252 deg (at least 45) at ff_wcs_hot_hi fc_mhz=4; 2 values from 62.725 to 70.012
   * - ff_wcs_hot_hi
     - buffer_pm_dm
     - met on the schematic: 79.2838 deg (at least 45) at ff_wcs_hot_hi fc_mhz=1; 2 values from 79.284 to 79.689
   * - ff_wcs_hot_hi
     - buffer_pm_cm
     - met on the schematic: 56.3899 deg (at least 45) at ff_wcs_hot_hi fc_mhz=1; 2 values from 56.39 to 57.591
   * - ff_wcs_hot_hi
     - offset
     - met on the schematic: 3.16903 mV (at most 6) at ff_wcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.169 to 3.169
   * - ff_wcs_hot_hi
     - offset_stretch
     - missed on the schematic: 3.16903 mV (at most 3) at ff_wcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.169 to 3.169, 2 outside
   * - ff_wcs_hot_hi
     - headroom
     - missed on the schematic: -103.42 mV (at least 50) at ff_wcs_hot_hi
   * - ff_wcs_cold_lo
     - cutoff
     - met on the schematic: 0.9054912 x nominal (at least 0.7, at most 1.35) at ff_wcs_cold_lo fc_mhz=4; 2 values from 0.90549 to 0.91848
   * - ff_wcs_cold_lo
     - rejection
     - met on the schematic: 73.45445 dB (at least 40) at ff_wcs_cold_lo fc_mhz=4; 2 values from 73.454 to 74.676
   * - ff_wcs_cold_lo
     - dc_gain
     - met on the schematic: -0.1530876 dB (at least -1, at most 1) at ff_wcs_cold_lo fc_mhz=4; 2 values from -0.15309 to -0.15303
   * - ff_wcs_cold_lo
     - trim_fc_code0
     - met on the schematic: -0.6765437 % (at least -1, at most 1) at ff_wcs_cold_lo fc_mhz=1; 2 values from -0.67654 to -0.20422
   * - ff_wcs_cold_lo
     - trim_fc_code127
     - met on the schematic: 0.4157789 % (at least -1, at most 1) at ff_wcs_cold_lo fc_mhz=1; 2 values from 0.30869 to 0.41578
   * - ff_wcs_cold_lo
     - trim_q_a_code0
     - met on the schematic: -1.23411 % (at least -2, at most 2) at ff_wcs_cold_lo fc_mhz=4; 2 values from -1.2341 to -0.82419
   * - ff_wcs_cold_lo
     - trim_q_a_code127
     - met on the schematic: 1.438563 % (at least -2, at most 2) at ff_wcs_cold_lo fc_mhz=4; 2 values from 0.7085 to 1.4386
   * - ff_wcs_cold_lo
     - trim_q_b_code0
     - met on the schematic: -1.545261 % (at least -2, at most 2) at ff_wcs_cold_lo fc_mhz=4; 2 values from -1.5453 to -1.3432
   * - ff_wcs_cold_lo
     - trim_q_b_code127
     - met on the schematic: 1.605965 % (at least -2, at most 2) at ff_wcs_cold_lo fc_mhz=4; 2 values from 0.99062 to 1.606
   * - ff_wcs_cold_lo
     - thd
     - met on the schematic: -48.2126 dBc (at most -38) at ff_wcs_cold_lo fc_mhz=4; 2 values from -48.28 to -48.213
   * - ff_wcs_cold_lo
     - cmfb_pm
     - met on the schematic: 57.4928 deg (at least 45) at ff_wcs_cold_lo fc_mhz=4; 2 values from 57.493 to 72.508
   * - ff_wcs_cold_lo
     - buffer_pm_dm
     - met on the schematic: 77.8821 deg (at least 45) at ff_wcs_cold_lo fc_mhz=1; 2 values from 77.882 to 78.454
   * - ff_wcs_cold_lo
     - buffer_pm_cm
     - met on the schematic: 54.6467 deg (at least 45) at ff_wcs_cold_lo fc_mhz=1; 2 values from 54.647 to 56.092
   * - ff_wcs_cold_lo
     - offset
     - met on the schematic: 3.373123 mV (at most 6) at ff_wcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.3731 to 3.3731
   * - ff_wcs_cold_lo
     - offset_stretch
     - missed on the schematic: 3.373123 mV (at most 3) at ff_wcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 3.3731 to 3.3731, 2 outside
   * - ff_wcs_cold_lo
     - headroom
     - missed on the schematic: -33.6063 mV (at least 50) at ff_wcs_cold_lo
   * - ff_wcs_cold_hi
     - cutoff
     - met on the schematic: 0.9003748 x nominal (at least 0.7, at most 1.35) at ff_wcs_cold_hi fc_mhz=4; 2 values from 0.90037 to 0.91687
   * - ff_wcs_cold_hi
     - rejection
     - met on the schematic: 73.46377 dB (at least 40) at ff_wcs_cold_hi fc_mhz=4; 2 values from 73.464 to 74.627
   * - ff_wcs_cold_hi
     - dc_gain
     - met on the schematic: -0.174982 dB (at least -1, at most 1) at ff_wcs_cold_hi fc_mhz=4; 2 values from -0.17498 to -0.17493
   * - ff_wcs_cold_hi
     - trim_fc_code0
     - met on the schematic: -0.7237426 % (at least -1, at most 1) at ff_wcs_cold_hi fc_mhz=1; 2 values from -0.72374 to -0.46749
   * - ff_wcs_cold_hi
     - trim_fc_code127
     - met on the schematic: 0.4631708 % (at least -1, at most 1) at ff_wcs_cold_hi fc_mhz=4; 2 values from 0.40685 to 0.46317
   * - ff_wcs_cold_hi
     - trim_q_a_code0
     - met on the schematic: -1.306565 % (at least -2, at most 2) at ff_wcs_cold_hi fc_mhz=4; 2 values from -1.3066 to -0.77641
   * - ff_wcs_cold_hi
     - trim_q_a_code127
     - met on the schematic: 1.410778 % (at least -2, at most 2) at ff_wcs_cold_hi fc_mhz=4; 2 values from 0.66175 to 1.4108
   * - ff_wcs_cold_hi
     - trim_q_b_code0
     - met on the schematic: -1.781344 % (at least -2, at most 2) at ff_wcs_cold_hi fc_mhz=4; 2 values from -1.7813 to -1.3347
   * - ff_wcs_cold_hi
     - trim_q_b_code127
     - met on the schematic: 1.681106 % (at least -2, at most 2) at ff_wcs_cold_hi fc_mhz=4; 2 values from 0.98448 to 1.6811
   * - ff_wcs_cold_hi
     - thd
     - met on the schematic: -49.39 dBc (at most -38) at ff_wcs_cold_hi fc_mhz=1; 2 values from -50.728 to -49.39
   * - ff_wcs_cold_hi
     - cmfb_pm
     - met on the schematic: 56.6531 deg (at least 45) at ff_wcs_cold_hi fc_mhz=4; 2 values from 56.653 to 72.65
   * - ff_wcs_cold_hi
     - buffer_pm_dm
     - met on the schematic: 77.555 deg (at least 45) at ff_wcs_cold_hi fc_mhz=1; 2 values from 77.555 to 78.124
   * - ff_wcs_cold_hi
     - buffer_pm_cm
     - met on the schematic: 53.9905 deg (at least 45) at ff_wcs_cold_hi fc_mhz=1; 2 values from 53.99 to 55.404
   * - ff_wcs_cold_hi
     - offset
     - met on the schematic: 3.381538 mV (at most 6) at ff_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.3815 to 3.3815
   * - ff_wcs_cold_hi
     - offset_stretch
     - missed on the schematic: 3.381538 mV (at most 3) at ff_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.3815 to 3.3815, 2 outside
   * - ff_wcs_cold_hi
     - headroom
     - missed on the schematic: -43.5967 mV (at least 50) at ff_wcs_cold_hi
   * - ss_bcs_hot_lo
     - cutoff
     - met on the schematic: 1.034408 x nominal (at least 0.7, at most 1.35) at ss_bcs_hot_lo fc_mhz=1; 2 values from 1.0193 to 1.0344
   * - ss_bcs_hot_lo
     - rejection
     - met on the schematic: 70.94532 dB (at least 40) at ss_bcs_hot_lo fc_mhz=1; 2 values from 70.945 to 72.76
   * - ss_bcs_hot_lo
     - dc_gain
     - met on the schematic: -0.2991414 dB (at least -1, at most 1) at ss_bcs_hot_lo fc_mhz=4; 2 values from -0.29914 to -0.29895
   * - ss_bcs_hot_lo
     - trim_fc_code0
     - met on the schematic: -0.7989455 % (at least -1, at most 1) at ss_bcs_hot_lo fc_mhz=1; 2 values from -0.79895 to -0.21763
   * - ss_bcs_hot_lo
     - trim_fc_code127
     - met on the schematic: 0.5543876 % (at least -1, at most 1) at ss_bcs_hot_lo fc_mhz=1; 2 values from 0.49073 to 0.55439
   * - ss_bcs_hot_lo
     - trim_q_a_code0
     - met on the schematic: 1.725499 % (at least -2, at most 2) at ss_bcs_hot_lo fc_mhz=4; 2 values from -0.065167 to 1.7255
   * - ss_bcs_hot_lo
     - trim_q_a_code127
     - met on the schematic: -0.2869585 % (at least -2, at most 2) at ss_bcs_hot_lo fc_mhz=4; 2 values from -0.28696 to 0.25561
   * - ss_bcs_hot_lo
     - trim_q_b_code0
     - met on the schematic: 1.825035 % (at least -2, at most 2) at ss_bcs_hot_lo fc_mhz=4; 2 values from -0.73597 to 1.825
   * - ss_bcs_hot_lo
     - trim_q_b_code127
     - met on the schematic: 0.5339176 % (at least -2, at most 2) at ss_bcs_hot_lo fc_mhz=1; 2 values from -0.33329 to 0.53392
   * - ss_bcs_hot_lo
     - thd
     - met on the schematic: -44.5093 dBc (at most -38) at ss_bcs_hot_lo fc_mhz=4; 2 values from -46.496 to -44.509
   * - ss_bcs_hot_lo
     - cmfb_pm
     - met on the schematic: 63.943 deg (at least 45) at ss_bcs_hot_lo fc_mhz=1; 2 values from 63.943 to 69.657
   * - ss_bcs_hot_lo
     - buffer_pm_dm
     - met on the schematic: 77.959 deg (at least 45) at ss_bcs_hot_lo fc_mhz=1; 2 values from 77.959 to 78.468
   * - ss_bcs_hot_lo
     - buffer_pm_cm
     - met on the schematic: 56.2451 deg (at least 45) at ss_bcs_hot_lo fc_mhz=1; 2 values from 56.245 to 57.664
   * - ss_bcs_hot_lo
     - offset
     - met on the schematic: 2.834374 mV (at most 6) at ss_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 2.8343 to 2.8344
   * - ss_bcs_hot_lo
     - offset_stretch
     - met on the schematic: 2.834374 mV (at most 3) at ss_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 2.8343 to 2.8344
   * - ss_bcs_hot_lo
     - headroom
     - missed on the schematic: -10.633 mV (at least 50) at ss_bcs_hot_lo
   * - ss_bcs_hot_hi
     - cutoff
     - met on the schematic: 1.037135 x nominal (at least 0.7, at most 1.35) at ss_bcs_hot_hi fc_mhz=1; 2 values from 1.0231 to 1.0371
   * - ss_bcs_hot_hi
     - rejection
     - met on the schematic: 70.97431 dB (at least 40) at ss_bcs_hot_hi fc_mhz=1; 2 values from 70.974 to 72.653
   * - ss_bcs_hot_hi
     - dc_gain
     - met on the schematic: -0.1182032 dB (at least -1, at most 1) at ss_bcs_hot_hi fc_mhz=4; 2 values from -0.1182 to -0.11801
   * - ss_bcs_hot_hi
     - trim_fc_code0
     - met on the schematic: -0.7625203 % (at least -1, at most 1) at ss_bcs_hot_hi fc_mhz=1; 2 values from -0.76252 to -0.2309
   * - ss_bcs_hot_hi
     - trim_fc_code127
     - met on the schematic: 0.4936317 % (at least -1, at most 1) at ss_bcs_hot_hi fc_mhz=1; 2 values from 0.42756 to 0.49363
   * - ss_bcs_hot_hi
     - trim_q_a_code0
     - met on the schematic: 1.531031 % (at least -2, at most 2) at ss_bcs_hot_hi fc_mhz=4; 2 values from -0.032713 to 1.531
   * - ss_bcs_hot_hi
     - trim_q_a_code127
     - met on the schematic: -0.2423005 % (at least -2, at most 2) at ss_bcs_hot_hi fc_mhz=4; 2 values from -0.2423 to 0.21657
   * - ss_bcs_hot_hi
     - trim_q_b_code0
     - met on the schematic: 1.649151 % (at least -2, at most 2) at ss_bcs_hot_hi fc_mhz=4; 2 values from -0.72212 to 1.6492
   * - ss_bcs_hot_hi
     - trim_q_b_code127
     - met on the schematic: 0.5153906 % (at least -2, at most 2) at ss_bcs_hot_hi fc_mhz=1; 2 values from -0.22019 to 0.51539
   * - ss_bcs_hot_hi
     - thd
     - met on the schematic: -46.5419 dBc (at most -38) at ss_bcs_hot_hi fc_mhz=4; 2 values from -49.809 to -46.542
   * - ss_bcs_hot_hi
     - cmfb_pm
     - met on the schematic: 63.8981 deg (at least 45) at ss_bcs_hot_hi fc_mhz=1; 2 values from 63.898 to 68.517
   * - ss_bcs_hot_hi
     - buffer_pm_dm
     - met on the schematic: 77.6423 deg (at least 45) at ss_bcs_hot_hi fc_mhz=1; 2 values from 77.642 to 78.123
   * - ss_bcs_hot_hi
     - buffer_pm_cm
     - met on the schematic: 55.7645 deg (at least 45) at ss_bcs_hot_hi fc_mhz=1; 2 values from 55.764 to 57.158
   * - ss_bcs_hot_hi
     - offset
     - met on the schematic: 2.840749 mV (at most 6) at ss_bcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 2.8407 to 2.8407
   * - ss_bcs_hot_hi
     - offset_stretch
     - met on the schematic: 2.840749 mV (at most 3) at ss_bcs_hot_hi fc_mhz=4, sigma of 30 samples; 2 values from 2.8407 to 2.8407
   * - ss_bcs_hot_hi
     - headroom
     - missed on the schematic: -7.559 mV (at least 50) at ss_bcs_hot_hi
   * - ss_bcs_cold_lo
     - cutoff
     - met on the schematic: 1.228245 x nominal (at least 0.7, at most 1.35) at ss_bcs_cold_lo fc_mhz=1; 2 values from 1.2095 to 1.2282
   * - ss_bcs_cold_lo
     - rejection
     - met on the schematic: 65.00303 dB (at least 40) at ss_bcs_cold_lo fc_mhz=1; 2 values from 65.003 to 65.617
   * - ss_bcs_cold_lo
     - dc_gain
     - met on the schematic: -0.1178144 dB (at least -1, at most 1) at ss_bcs_cold_lo fc_mhz=4; 2 values from -0.11781 to -0.11778
   * - ss_bcs_cold_lo
     - trim_fc_code0
     - met on the schematic: -0.7570048 % (at least -1, at most 1) at ss_bcs_cold_lo fc_mhz=1; 2 values from -0.757 to -0.37211
   * - ss_bcs_cold_lo
     - trim_fc_code127
     - met on the schematic: 0.6378647 % (at least -1, at most 1) at ss_bcs_cold_lo fc_mhz=1; 2 values from 0.54194 to 0.63786
   * - ss_bcs_cold_lo
     - trim_q_a_code0
     - met on the schematic: 0.8419163 % (at least -2, at most 2) at ss_bcs_cold_lo fc_mhz=4; 2 values from -0.32768 to 0.84192
   * - ss_bcs_cold_lo
     - trim_q_a_code127
     - met on the schematic: 0.4858113 % (at least -2, at most 2) at ss_bcs_cold_lo fc_mhz=1; 2 values from 0.23708 to 0.48581
   * - ss_bcs_cold_lo
     - trim_q_b_code0
     - met on the schematic: -1.024401 % (at least -2, at most 2) at ss_bcs_cold_lo fc_mhz=1; 2 values from -1.0244 to 0.54335
   * - ss_bcs_cold_lo
     - trim_q_b_code127
     - met on the schematic: 0.9725287 % (at least -2, at most 2) at ss_bcs_cold_lo fc_mhz=1; 2 values from 0.48866 to 0.97253
   * - ss_bcs_cold_lo
     - thd
     - met on the schematic: -54.6689 dBc (at most -38) at ss_bcs_cold_lo fc_mhz=4; 2 values from -55.638 to -54.669
   * - ss_bcs_cold_lo
     - cmfb_pm
     - met on the schematic: 63.3471 deg (at least 45) at ss_bcs_cold_lo fc_mhz=4; 2 values from 63.347 to 65.977
   * - ss_bcs_cold_lo
     - buffer_pm_dm
     - met on the schematic: 76.7329 deg (at least 45) at ss_bcs_cold_lo fc_mhz=1; 2 values from 76.733 to 77.412
   * - ss_bcs_cold_lo
     - buffer_pm_cm
     - met on the schematic: 54.2075 deg (at least 45) at ss_bcs_cold_lo fc_mhz=1; 2 values from 54.208 to 55.813
   * - ss_bcs_cold_lo
     - offset
     - met on the schematic: 2.974359 mV (at most 6) at ss_bcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 2.9743 to 2.9744
   * - ss_bcs_cold_lo
     - offset_stretch
     - met on the schematic: 2.974359 mV (at most 3) at ss_bcs_cold_lo fc_mhz=4, sigma of 30 samples; 2 values from 2.9743 to 2.9744
   * - ss_bcs_cold_lo
     - headroom
     - missed on the schematic: 39.729 mV (at least 50) at ss_bcs_cold_lo
   * - ss_bcs_cold_hi
     - cutoff
     - met on the schematic: 1.233191 x nominal (at least 0.7, at most 1.35) at ss_bcs_cold_hi fc_mhz=1; 2 values from 1.2148 to 1.2332
   * - ss_bcs_cold_hi
     - rejection
     - met on the schematic: 64.9656 dB (at least 40) at ss_bcs_cold_hi fc_mhz=1; 2 values from 64.966 to 65.51
   * - ss_bcs_cold_hi
     - dc_gain
     - met on the schematic: -0.06640088 dB (at least -1, at most 1) at ss_bcs_cold_hi fc_mhz=4; 2 values from -0.066401 to -0.06637
   * - ss_bcs_cold_hi
     - trim_fc_code0
     - met on the schematic: -0.7298407 % (at least -1, at most 1) at ss_bcs_cold_hi fc_mhz=1; 2 values from -0.72984 to -0.4123
   * - ss_bcs_cold_hi
     - trim_fc_code127
     - met on the schematic: 0.5708519 % (at least -1, at most 1) at ss_bcs_cold_hi fc_mhz=1; 2 values from 0.55663 to 0.57085
   * - ss_bcs_cold_hi
     - trim_q_a_code0
     - met on the schematic: 0.5976039 % (at least -2, at most 2) at ss_bcs_cold_hi fc_mhz=4; 2 values from -0.29502 to 0.5976
   * - ss_bcs_cold_hi
     - trim_q_a_code127
     - met on the schematic: 0.4261398 % (at least -2, at most 2) at ss_bcs_cold_hi fc_mhz=1; 2 values from 0.28085 to 0.42614
   * - ss_bcs_cold_hi
     - trim_q_b_code0
     - met on the schematic: -0.9909053 % (at least -2, at most 2) at ss_bcs_cold_hi fc_mhz=1; 2 values from -0.99091 to 0.33555
   * - ss_bcs_cold_hi
     - trim_q_b_code127
     - met on the schematic: 0.9196486 % (at least -2, at most 2) at ss_bcs_cold_hi fc_mhz=1; 2 values from 0.54816 to 0.91965
   * - ss_bcs_cold_hi
     - thd
     - met on the schematic: -55.6887 dBc (at most -38) at ss_bcs_cold_hi fc_mhz=4; 2 values from -56.49 to -55.689
   * - ss_bcs_cold_hi
     - cmfb_pm
     - met on the schematic: 61.9894 deg (at least 45) at ss_bcs_cold_hi fc_mhz=4; 2 values from 61.989 to 66.04
   * - ss_bcs_cold_hi
     - buffer_pm_dm
     - met on the schematic: 76.3647 deg (at least 45) at ss_bcs_cold_hi fc_mhz=1; 2 values from 76.365 to 77.038
   * - ss_bcs_cold_hi
     - buffer_pm_cm
     - met on the schematic: 53.507 deg (at least 45) at ss_bcs_cold_hi fc_mhz=1; 2 values from 53.507 to 55.078
   * - ss_bcs_cold_hi
     - offset
     - met on the schematic: 2.983106 mV (at most 6) at ss_bcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 2.9831 to 2.9831
   * - ss_bcs_cold_hi
     - offset_stretch
     - met on the schematic: 2.983106 mV (at most 3) at ss_bcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 2.9831 to 2.9831
   * - ss_bcs_cold_hi
     - headroom
     - missed on the schematic: 46.856 mV (at least 50) at ss_bcs_cold_hi
   * - ff_bcs_hot_lo
     - cutoff
     - met on the schematic: 1.042742 x nominal (at least 0.7, at most 1.35) at ff_bcs_hot_lo fc_mhz=1; 2 values from 1.0102 to 1.0427
   * - ff_bcs_hot_lo
     - rejection
     - met on the schematic: 70.17971 dB (at least 40) at ff_bcs_hot_lo fc_mhz=1; 2 values from 70.18 to 72.267
   * - ff_bcs_hot_lo
     - dc_gain
     - met on the schematic: -0.3240442 dB (at least -1, at most 1) at ff_bcs_hot_lo fc_mhz=4; 2 values from -0.32404 to -0.324
   * - ff_bcs_hot_lo
     - trim_fc_code0
     - missed on the schematic: -1.239742 % (at least -1, at most 1) at ff_bcs_hot_lo fc_mhz=1; 2 values from -1.2397 to -0.85389, 1 outside
   * - ff_bcs_hot_lo
     - trim_fc_code127
     - met on the schematic: 0.9539478 % (at least -1, at most 1) at ff_bcs_hot_lo fc_mhz=4; 2 values from 0.88591 to 0.95395
   * - ff_bcs_hot_lo
     - trim_q_a_code0
     - met on the schematic: 1.804664 % (at least -2, at most 2) at ff_bcs_hot_lo fc_mhz=4; 2 values from -0.17562 to 1.8047
   * - ff_bcs_hot_lo
     - trim_q_a_code127
     - met on the schematic: 0.4243309 % (at least -2, at most 2) at ff_bcs_hot_lo fc_mhz=1; 2 values from -0.38034 to 0.42433
   * - ff_bcs_hot_lo
     - trim_q_b_code0
     - met on the schematic: 1.470776 % (at least -2, at most 2) at ff_bcs_hot_lo fc_mhz=4; 2 values from -1.0267 to 1.4708
   * - ff_bcs_hot_lo
     - trim_q_b_code127
     - met on the schematic: 1.026563 % (at least -2, at most 2) at ff_bcs_hot_lo fc_mhz=1; 2 values from -0.0034784 to 1.0266
   * - ff_bcs_hot_lo
     - thd
     - met on the schematic: -39.98 dBc (at most -38) at ff_bcs_hot_lo fc_mhz=4; 2 values from -41.244 to -39.98
   * - ff_bcs_hot_lo
     - cmfb_pm
     - met on the schematic: 64.1665 deg (at least 45) at ff_bcs_hot_lo fc_mhz=1; 2 values from 64.166 to 68.817
   * - ff_bcs_hot_lo
     - buffer_pm_dm
     - met on the schematic: 77.6885 deg (at least 45) at ff_bcs_hot_lo fc_mhz=1; 2 values from 77.689 to 78.18
   * - ff_bcs_hot_lo
     - buffer_pm_cm
     - met on the schematic: 55.5854 deg (at least 45) at ff_bcs_hot_lo fc_mhz=1; 2 values from 55.585 to 56.986
   * - ff_bcs_hot_lo
     - offset
     - met on the schematic: 2.896923 mV (at most 6) at ff_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 2.8969 to 2.8969
   * - ff_bcs_hot_lo
     - offset_stretch
     - met on the schematic: 2.896923 mV (at most 3) at ff_bcs_hot_lo fc_mhz=4, sigma of 30 samples; 2 values from 2.8969 to 2.8969
   * - ff_bcs_hot_lo
     - headroom
     - missed on the schematic: -60.4564 mV (at least 50) at ff_bcs_hot_lo
   * - ss_wcs_cold_hi
     - cutoff
     - met on the schematic: 0.911287 x nominal (at least 0.7, at most 1.35) at ss_wcs_cold_hi fc_mhz=4; 2 values from 0.91129 to 0.91146
   * - ss_wcs_cold_hi
     - rejection
     - met on the schematic: 73.78597 dB (at least 40) at ss_wcs_cold_hi fc_mhz=4; 2 values from 73.786 to 75.281
   * - ss_wcs_cold_hi
     - dc_gain
     - met on the schematic: -0.03411948 dB (at least -1, at most 1) at ss_wcs_cold_hi fc_mhz=4; 2 values from -0.034119 to -0.034069
   * - ss_wcs_cold_hi
     - trim_fc_code0
     - met on the schematic: -0.5644866 % (at least -1, at most 1) at ss_wcs_cold_hi fc_mhz=1; 2 values from -0.56449 to 0.24684
   * - ss_wcs_cold_hi
     - trim_fc_code127
     - met on the schematic: 0.2820051 % (at least -1, at most 1) at ss_wcs_cold_hi fc_mhz=1; 2 values from -0.00054727 to 0.28201
   * - ss_wcs_cold_hi
     - trim_q_a_code0
     - met on the schematic: -1.706756 % (at least -2, at most 2) at ss_wcs_cold_hi fc_mhz=4; 2 values from -1.7068 to -0.85881
   * - ss_wcs_cold_hi
     - trim_q_a_code127
     - met on the schematic: 1.705811 % (at least -2, at most 2) at ss_wcs_cold_hi fc_mhz=4; 2 values from 0.67392 to 1.7058
   * - ss_wcs_cold_hi
     - trim_q_b_code0
     - met on the schematic: -1.547702 % (at least -2, at most 2) at ss_wcs_cold_hi fc_mhz=4; 2 values from -1.5477 to -1.3719
   * - ss_wcs_cold_hi
     - trim_q_b_code127
     - met on the schematic: 1.606151 % (at least -2, at most 2) at ss_wcs_cold_hi fc_mhz=4; 2 values from 0.72567 to 1.6062
   * - ss_wcs_cold_hi
     - thd
     - met on the schematic: -54.1671 dBc (at most -38) at ss_wcs_cold_hi fc_mhz=4; 2 values from -55.298 to -54.167
   * - ss_wcs_cold_hi
     - cmfb_pm
     - met on the schematic: 57.539 deg (at least 45) at ss_wcs_cold_hi fc_mhz=4; 2 values from 57.539 to 72.016
   * - ss_wcs_cold_hi
     - buffer_pm_dm
     - met on the schematic: 78.2586 deg (at least 45) at ss_wcs_cold_hi fc_mhz=1; 2 values from 78.259 to 78.776
   * - ss_wcs_cold_hi
     - buffer_pm_cm
     - met on the schematic: 55.0756 deg (at least 45) at ss_wcs_cold_hi fc_mhz=1; 2 values from 55.076 to 56.445
   * - ss_wcs_cold_hi
     - offset
     - met on the schematic: 3.307995 mV (at most 6) at ss_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.308 to 3.308
   * - ss_wcs_cold_hi
     - offset_stretch
     - missed on the schematic: 3.307995 mV (at most 3) at ss_wcs_cold_hi fc_mhz=4, sigma of 30 samples; 2 values from 3.308 to 3.308, 2 outside
   * - ss_wcs_cold_hi
     - headroom
     - missed on the schematic: 33.607 mV (at least 50) at ss_wcs_cold_hi

What it shows: every binding row holds at every crossing. The DC gain, which
read -1.046 dB at ff, 85 C, wcs passives, 1.32 V on commit cf9f2a8, now lies
between -0.034 dB (ss, wcs, -40 C, 1.32 V) and -0.642 dB (ff, wcs, 85 C,
1.08 V); design notes, "DC gain at the fast, hot crossings". The cutoff spans
0.735 to 1.233 of nominal, THD is least at ff, bcs, 85 C, 1.08 V (-39.98 dBc
in the 1 MHz range against -38 dBc), the least cmfb margin is 56.7 degrees, the
buffer's closed-loop bandwidth 42.9 MHz and the offset sigma 2.83 to 3.38 mV.
Of the project's own rows, biquad A's and B's Q over the trim code hold within
2% at every crossing (at most 1.83%), the cutoff at code 0 departs from
1/C(code) by -1.23% to -1.24% at the three fast, hot crossings in the 1 MHz
range (``lazgmc:spec:trim_fc_code0``, in signoff/pending), and the headroom row
is missed at every crossing but ss, bcs, -40 C (39.7 and 46.9 mV against
50 mV), least -103.4 mV at ff, wcs, 85 C, 1.32 V, from the gm cascode ``Mnc``
(``lazgmc:spec:headroom``, in signoff/pending). The offset stretch row is
missed at five crossings (3.16 to 3.38 mV) and met at the other five.

Crossings before the trims
--------------------------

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
fe4e834, 2026-12-26 (5 minutes), whose netlists differ from those of the
README's CI run only in ngspice's rshunt. The script runs
the ``model`` bench at tt, takes the parameter file it wrote for each range
(block simulations with the extracted core and bias), and runs the model in
Icarus. The transistor figures beside them come from the same ``model`` bench
run (THD) and from the ``noise`` bench at tt (1 MHz band) and a copy of it
swept to 5 MHz (4 MHz band). Tables are typed out by the script.

THD at fc/5 against amplitude, 1 MHz range (model; the transistors read -51.96 dBc at 200 mVpp, the model -53.56 dBc)

.. list-table::
   :header-rows: 1

   * - input, Vpp differential
     - output, Vpp differential
     - THD, dBc
     - H3, dBc
     - H5, dBc
   * - 0.040
     - 0.0374
     - -84.10
     - -84.10
     - -155.73
   * - 0.080
     - 0.0748
     - -72.03
     - -72.03
     - -131.63
   * - 0.114
     - 0.1065
     - -65.84
     - -65.84
     - -119.30
   * - 0.160
     - 0.1493
     - -59.88
     - -59.88
     - -107.46
   * - 0.228
     - 0.2125
     - -53.56
     - -53.56
     - -95.04
   * - 0.300
     - 0.2789
     - -48.55
     - -48.56
     - -85.33
   * - 0.400
     - 0.3702
     - -43.10
     - -43.10
     - -75.00
   * - 0.500
     - 0.4598
     - -38.61
     - -38.62
     - -66.78

1% THD at 0.430 Vpp differential at the output (interpolated on log amplitude).

THD at fc/5 against amplitude, 4 MHz range (model; the transistors read -49.90 dBc at 200 mVpp, the model -53.76 dBc)

.. list-table::
   :header-rows: 1

   * - input, Vpp differential
     - output, Vpp differential
     - THD, dBc
     - H3, dBc
     - H5, dBc
   * - 0.040
     - 0.0363
     - -84.30
     - -84.30
     - -156.72
   * - 0.080
     - 0.0726
     - -72.23
     - -72.23
     - -132.62
   * - 0.114
     - 0.1034
     - -66.04
     - -66.04
     - -120.29
   * - 0.160
     - 0.1450
     - -60.08
     - -60.08
     - -108.46
   * - 0.228
     - 0.2062
     - -53.76
     - -53.76
     - -96.04
   * - 0.300
     - 0.2707
     - -48.75
     - -48.75
     - -86.34
   * - 0.400
     - 0.3592
     - -43.30
     - -43.30
     - -76.03
   * - 0.500
     - 0.4461
     - -38.82
     - -38.83
     - -67.85

1% THD at 0.421 Vpp differential at the output (interpolated on log amplitude).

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
     - 0.1068
     - -58.63
     - -54.67
     - 2.48
   * - 1
     - 0.228
     - 0.2115
     - -45.92
     - -41.71
     - 2.33
   * - 1
     - 0.400
     - 0.3584
     - -31.10
     - -24.93
     - 1.51
   * - 4
     - 0.114
     - 0.1048
     - -58.43
     - -54.52
     - 2.42
   * - 4
     - 0.228
     - 0.2074
     - -45.71
     - -41.55
     - 2.27
   * - 4
     - 0.400
     - 0.3509
     - -31.01
     - -24.98
     - 1.48

Tone at fc/5 and blocker at 8 fc together, 200 mVpp each, 16384 points over 160 / fc (model)

.. list-table::
   :header-rows: 1

   * - range, MHz
     - tone gain, dB
     - blocker gain, dB
     - largest other line below fc, dBc
     - largest other line up to 51 fc, dBc
   * - 1
     - -0.637
     - -73.98
     - -55.42 at 0.6 MHz
     - -55.42 at 0.6 MHz
   * - 4
     - -0.897
     - -75.48
     - -55.58 at 2.4 MHz
     - -55.58 at 2.4 MHz

Range and enable events with a 200 mVpp tone at 200 kHz in, parameters of the 1 MHz run (model)

.. list-table::
   :header-rows: 1

   * - event at, us
     - event
     - output after, Vpp
     - settled within 1 mV peak by the end of period, us
   * - 0
     - enable, 1 MHz range
     - 0.1865
     - 10
   * - 30
     - range to 4 MHz
     - 0.1801
     - 5
   * - 60
     - range to 1 MHz
     - 0.1865
     - 10
   * - 90
     - enable low
     - 0.0000
     - 5
   * - 100
     - enable high
     - 0.1865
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
     - 179.5
     - 0.437
     - 58.7
   * - 4
     - 1 kHz to 4 MHz
     - 333.7
     - 0.428
     - 53.1

What it shows: the model passes 1% THD at about 0.425 Vpp differential out in
both ranges (0.430 and 0.421 Vpp), with the third harmonic rising 2 dB per dB of
signal as a cubic term should. At 200 mVpp the transistors read 1.6 dB (1 MHz)
and 3.9 dB (4 MHz) more distortion than the model (design notes, "Model THD
short of the transistors'"). With the third harmonic growing as the square of
the amplitude, the transistors' own 1% point would lie near 0.39 Vpp (1 MHz)
and 0.34 Vpp (4 MHz) if the gap holds, and the dynamic ranges above are 1 to
2 dB optimistic. The two third-order products of the two-tone test differ by
about 4 dB, most likely because they arise at inner nodes and reach the output
with different gain at 0.35 fc and 0.65 fc; each grows by 3 dB per dB of tone
(2 dB relative to the tones), as a cubic term should. With the blocker at 8 fc
beside the tone, the blocker leaves at -74.0 dB (1 MHz) and -75.5 dB (4 MHz),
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
