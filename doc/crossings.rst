Crossings
=========

The shortest bench of each block ran once at the three crossings of the specification's ranges that the
sign-off corners do not reach. ``make crossings`` runs them through ``benches/extra.toml``. Slow and cold is
the slow_cold corner of CI. The figures below come from a run of revision 9eb5789 (schematic).

============== ======= ===== ======== ======================================================
Crossing       process vdd   temp     passives (res, cap)
============== ======= ===== ======== ======================================================
fast_hot_low   ff      1.08  70 C     bcs
wcs_ff_cold    ff      1.32  0 C      wcs
bcs_ss_hot     ss      1.08  70 C     bcs
============== ======= ===== ======== ======================================================

================================= ============== ============= ============ =========================
Figure (limit)                    fast_hot_low   wcs_ff_cold   bcs_ss_hot   outcome
================================= ============== ============= ============ =========================
delay.delay_us (65.65 to 133.65)  61.56          125.05        74.70        missed at fast_hot_low
delay.supply_shift_pct (5)        3.46           1.74          1.21         met
delay.repeat_pct (1)              0.02           1.29          0.10         missed at wcs_ff_cold
delay.droop_pct (2)               -2.04          not printed   -0.22        missed at fast_hot_low
dnl.worst_lsb (0.5)               0.280          0.029         0.033        met
pd.vdda_na (20)                   0.65           0.09          0.03         met
pd.pd_pin_na                      66.8           110.0         4.7          printed
stab.pm_deg (45)                  180            180           180          met
start.wake_pct (95 to 105)        101.13         104.06        100.96       met
start.ramp_pct (95 to 105)        100.26         99.50         99.96        met
================================= ============== ============= ============ =========================

The fast delay at 1.08 V is short for the same reason as at fast_hot (doc/notes/replica-trigger.rst), and
the droop there is a rise of VC after the sink stops. The repeat miss at wcs_ff_cold matches the 1.14% that
the delay bench gives at slow_cold. The wcs_ff_cold start-up share, 104.06%, has 0.94% of margin.
