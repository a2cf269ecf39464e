# santos: corner crossings and the Rneg sweep

## 1. Corner crossings

Each block's shortest bench was run once at the crossings that the ranges allow, beyond
the five sign-off corners, by `make crossings` (benches/crossings.toml) on commit 3676975.
santos_core, santos_bias and santos_reg were simulated extracted. santos_buf, drawn and
resized afterwards, was run again extracted by `signoff sim benches/crossings.toml buf_qual`
at the same crossings on the sources of 27ce8af (extracted); its rows below are from that
run. The crossings are listed in the
following table.

| crossing | process | supply (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| ss_cold (a sign-off corner) | ss | 1.62 | -40 | high |
| x_ff_hot_lowv | ff | 1.62 | 125 | low |
| x_ss_cold_rclow | ss | 1.62 | -40 | low |
| x_ff_hot_rchigh | ff | 1.98 | 125 | high |
| x_sf | sf | 1.80 | 27 | typical |
| x_fs | fs | 1.80 | 27 | typical |

The results at the six crossings are summarised below, each as the worst value and the
crossing where it occurred. Every row held at every crossing except buf_runts on the drawn
buffer, which misses at three crossings as it does at four sign-off corners (the short
first pulse after qualification, listed in signoff/pending with its cause); no other block
was mended and no case was added to the sign-off rows.

| bench, row | limit | worst value (crossing) | range over the crossings |
|---|---|---|---|
| negres, rneg_normal | >= 120 ohm | 161.0 ohm (ss_cold) | 161.0 to 189.7 ohm |
| negres, rneg_fast | >= 160 ohm | 199.2 ohm (x_ss_cold_rclow) | 199.2 to 214.7 ohm |
| negres, 16 mismatch samples at each crossing, normal | >= 120 ohm | 154.8 ohm (ss_cold) | 154.8 to 193.2 ohm |
| negres, 16 mismatch samples at each crossing, fast | >= 160 ohm | 196.8 ohm (x_ss_cold_rclow) | 196.8 to 218.7 ohm |
| wake, bias_start | <= 20 us | 5.11 us (ss_cold) | 4.24 to 5.11 us |
| wake, buf_start | <= 20 us | 0.98 us (ss_cold) | 0.19 to 0.98 us |
| reg_detect, reg_threshold (-40, 27, 125 C) | 0.35 to 0.8 Vpp | 0.406 Vpp (x_ff_hot_rchigh, -40 C) | 0.406 to 0.517 Vpp |
| reg_detect, 16 mismatch samples at each crossing, 3 sigma | 0.4 to 0.8 Vpp | 0.403 Vpp (ss_cold) | 0.403 to 0.531 Vpp |
| buf_qual, buf_qualification | 0.1 to 0.2 Vpp | 0.184 Vpp (x_ss_cold_rclow) | 0.139 to 0.184 Vpp |
| buf_qual, buf_duty_qual | 45 to 55 % | 53.4 % (ss_cold) | 49.6 to 53.4 % |
| buf_qual, buf_xg_load | <= 60 fF | 42.8 fF (x_ff_hot_rchigh) | 31.0 to 42.8 fF |
| buf_qual, buf_quiet_below | 0 | 0 | 0 |
| buf_qual, buf_runts | 0 | 1 (ss_cold, x_ff_hot_lowv, x_ss_cold_rclow) | 0 to 1 |

Note that reg_detect feeds ITAIL and ITH from bench sources fitted to santos_bias at tt,
so its crossings vary only the regulator's own devices. The bias ratio's spread over
process is covered by the bias_ratio bench at the sign-off corners, and the regulated
swing of the whole circuit by the idd bench.

## 2. Negative resistance against M1's gm

The core alone (benches/rneg_sweep.sp) was swept from IREF = 1 to 40 uA, which puts M1
at 20 to 800 uA, with gm taken as M1's ac drain current over its gate-source voltage at
20 MHz. The run was `make rneg-sweep` on commit 3676975 with the bias replica at 220 kohm, core
extracted. The table
gives the peak of Rneg and its values at the ends of the gm window of 1.4 to 4.1 mS that
the fast-start bias must stay inside.

| corner | peak Rneg (ohm) | gm at the peak (mS) | lowest gm with Rneg >= 160 ohm (mS) | Rneg at 1.4 mS (ohm) | Rneg at 4.1 mS (ohm) |
|---|---|---|---|---|---|
| tt | 225.4 | 2.98 | 1.25 | 173.8 | 205.4 |
| ss_hot | 234.4 | 2.85 | 1.31 | 167.7 | 197.2 |
| ff_cold | 209.7 | 2.63 | 1.19 | 175.8 | 183.5 |

Rneg stays at or above 167.7 ohm over the whole window at all three corners, so the
fast-start row keeps its margin on both sides of the peak. At ss_hot Rneg falls to
153 ohm at 4.5 mS, just outside the window.
