LO window
=========

The LO reaches the switch gates through the 0.49 pF coupling capacitors
and is re-biased at vlo, so each gate swings about a·A around vlo, where A
is the LO amplitude a side and a the coupling ratio. The window is the
range of A over which every row holds. Its bottom is set by how fully the
quad steers at the lowest-gain point, and its top by the headroom above
the on-switch at the hot, low-supply corner.

Convention
----------

A is the EMF amplitude a side of a trapezoid with 60 ps ramps behind
50 ohm, which every bench uses. The LO pins are not terminated, so the
pin amplitude equals the EMF within the drop across the source
resistance. A generator whose level is set for a 50 ohm load puts twice
that level on the pin. The fundamental of the trapezoid has the amplitude
(4/π)·A·sin(πt_r/T)/(πt_r/T) = 1.229·A, and its available power a side is
10·log10(1000·(1.229·A)²/400) dBm, so 0.25 V a side is -6.3 dBm
available from a 50 ohm source.

Budget
------

The budget was made before any attempt, from runs on the extracted core
of commit b7b2470 with the LO parameters of ``benches/lo_source.inc``.

At the top, the gate peak sits about a·A·(1 + 2·d) above vlo, where d is
the duty error (0.05 for 45/55), so it is 0.99·A above vlo with a = 0.9.
vlo is x_cross + V_th + V_ov(I/2), where x_cross is the x node at the LO
crossing, and the on-switch leaves saturation when the gate peak passes
V_IF,min + V_th. The headroom is therefore spent as

    0.99·A_top + margin ≤ V_IF,min - x_cross - V_ov,sw(I/2)

At ff, 85 C, 1.08 V with A = 0.25 V, 45/55 duty and 10 ps of skew
(``signoff sim crossings/huamix.toml gain --corner fast_low --at
vdd=1.08 --at temp=85 --at duty=0.45 --at skew=10p --at alo=0.25``):

=====================================  ==========
Term                                   Value
=====================================  ==========
V_IF,min (lowest IF pin)               0.673 V
x_cross (lowest x node)                0.302 V
V_th of the switch replica             0.329 V
Highest gate, gp_max                   1.010 V
vlo, gp_max less 0.99·A                0.763 V
V_ov,sw(I/2), vlo - x_cross - V_th     0.132 V
Right-hand side                        0.239 V
=====================================  ==========

With a margin of 0 V the top is then 0.24 V a side, which gives no
window at all. The margin is a proxy, though. In the same runs the gain
is 6.90, 7.23, 7.32 and 7.26 dB at 0.25, 0.30, 0.35 and 0.40 V, while the
margin falls to -8, -60, -110 and -160 mV. An on-switch in triode at the
LO peak still passes the pair current to its own output, and the x node
rides up with the gate. The top is therefore judged by the gain and
P1dB rows that headroom feeds.

At the bottom, the gain with ss MOS and bcs passives at 85 C, 1.08 V
falls fast with A (``signoff sim crossings/huamix.toml gain --corner
ss_bcs --at vdd=1.08 --at temp=85 --at alo=...``):

========  =========  ==========
A (V)     Gain (dB)  x node (V)
========  =========  ==========
0.17      4.80       0.287
0.19      5.58       0.291
0.21      6.12       0.296
0.25      6.76       0.305
========  =========  ==========

The steering swing is not what limits it. One change at a time to a
schematic copy of the same design, run at ss MOS and bcs passives, 85 C,
1.08 V and A = 0.19 V (``--schematic``, so the gains read about 0.4 dB
above the extracted core):

============================================  =========  ==========
Change                                        Gain (dB)  Margin (V)
============================================  =========  ==========
none                                          6.00       0.093
switches twice as wide, replica too           6.00       0.168
vlo lift 15 segments instead of 13            6.65       0.058
vlo lift 11 segments                          4.68       0.135
coupling capacitors twice as large            6.34       0.085
============================================  =========  ==========

Each lift segment moves x_cross by about 15 mV, and the gain at the
bottom follows it by about 0.3 dB a segment, so the pair runs out of
headroom at the LO crossing. A smaller swing keeps the quad near its
crossing for longer, and the gain falls. Wider switches steer at a lower
V_ov, so they leave about 75 mV more margin at the top for the same
x_cross while their extra x-node capacitance costs what the steering
gains. The coupling ratio lifts both ends of the window alike.

The window is therefore widened by trading the margin that wider switches
free at the top for x-node headroom at the crossing: wider switches at
half the current density, and the vlo lift raised until the margin at
the nominal LO, fast, 85 C, 1.08 V, is back near 20 mV extracted.

The attempt
-----------

The switches were doubled to w=60u l=0.13u ng=10, with the vlo replica
doubled to match, and the vlo lift went from 13 to 15 segments. The quad
was redrawn and every figure below is from the extracted core. Before the
redraw, the schematic of this design read 6.75 dB at the bottom point of
the budget (ss MOS, bcs passives, 85 C, 1.08 V, 0.18 V) and 7.55 dB at
0.36 V, ff, 85 C, 1.08 V with 45/55 duty and 10 ps of skew, where it read
-8.75 dBm of P1dB. On the extracted core (commands as in the budget):

========================================  ======  =========  ==========
Point                                     A (V)   Gain (dB)  Margin (V)
========================================  ======  =========  ==========
ss MOS, bcs passives, 85 C, 1.08 V        0.17    6.11       0.152
ss MOS, bcs passives, 85 C, 1.08 V        0.18    6.33       0.143
ss MOS, bcs passives, 85 C, 1.08 V        0.19    6.51       0.135
ss MOS, bcs passives, 85 C, 1.08 V        0.20    6.65       0.126
ff, 85 C, 1.08 V, 45/55 duty, 10 ps skew  0.40    7.07       -0.099
ff, 85 C, 1.08 V, 45/55 duty, 10 ps skew  0.45    6.79       -0.142
========================================  ======  =========  ==========

The window is set at 0.19 to 0.38 V a side, 6 dB wide, so that the gain at
its bottom holds the 6.5 dB design target at the worst crossing. Bleeding
current into the x nodes and a gate bias that follows the LO peak were
not needed. The first would have added PMOS noise in the RF band and
taken headroom from the trim DAC, and the second a new loop with its own
stability and start-up cases.

The wider switches change neither the load, the trim DAC nor the pair, but
they add capacitance at the x nodes and the IF nodes. The CI runs before and after (commit
5f5c381, the first drawn core, and commit f9bce20, this design, both
extracted) compare as follows:

=====================================  ==========  ==========
Figure, worst over its runs            Before      After
=====================================  ==========  ==========
Conversion gain, 12 grid points        7.07 dB     7.20 dB
On-switch margin at 0.25 V             0.012 V     0.055 V
Input P1dB                             -11.6 dBm   -11.6 dBm
Trim range in use                      53.7 mV     52.8 mV
Trim step in use, largest              2.21 mV     2.14 mV
Trim step in use, smallest             1.60 mV     1.42 mV
Offset before trim                     2.83 mV     2.99 mV
Offset after trim                      1.25 mV     1.29 mV
DSB noise figure estimate              13.63 dB    13.59 dB
Power at tt                            1.75 mW     1.75 mW
=====================================  ==========  ==========

The trim window keeps its margins, the offset after trim moves by 40 uV,
and the noise estimate does not move. The smallest step falls by 0.18 mV
and stays well above zero.

Records
-------

``make lo-window`` runs both ends of the window over the locked grid and
the two hot, low-supply crossings, slower LO edges at the bottom, a sine
at the top and the LO pin impedance. Its figures below come from the run
on the extracted core of the circuit and layout of commit f9bce20. signoff sim runs a
bench at the points of every row that reads it, so the bottom was also run
with the top's duty and skew, and the crossings at -20 C as well as at
their own 85 C. The target exits non-zero, because the printed margin at
the top and the gain with 120 ps ramps miss, as the tables show.

``make lo-window`` on a fresh clone of commit dc37029, with all three cells
extracted and the DC units at fewer fingers, ran the window's ends on the
grid and at the two hot, low-supply crossings before it was stopped when
the work ended, during its slow-edge runs (its sine and LO pin runs had
not started). Its
worst figures: at the bottom 6.69 dB on the grid (fast, 85 C, 1.08 V) and
6.50 dB at ss MOS with bcs passives, 6.32 dB there with 45/55 duty and
10 ps of skew; at the top 7.11 dB on the grid (slow, 85 C, 1.08 V) and
7.03 dB at ss MOS with bcs passives; P1dB at the top at least -11.40 dBm;
on-switch margins 0.101 V at the bottom and -0.087 V at the top (fast,
85 C, 1.08 V). The tables below are the record of f9bce20.

Bottom, 0.19 V a side, gain (dB) and on-switch margin (V):

========  ======  =====  =========  ==========  =====================
Corner    Supply  Temp   Gain       Margin      Gain, 45/55 and 10 ps
========  ======  =====  =========  ==========  =====================
tt        1.08 V  -20 C  7.53       0.314       7.38
tt        1.08 V  85 C   6.81       0.160       6.62
tt        1.32 V  -20 C  7.74       0.533       7.59
tt        1.32 V  85 C   7.23       0.377       7.06
slow      1.08 V  -20 C  7.58       0.358       7.42
slow      1.08 V  85 C   6.96       0.210       6.79
slow      1.32 V  -20 C  7.77       0.576       7.62
slow      1.32 V  85 C   7.32       0.427       7.16
fast      1.08 V  -20 C  7.51       0.271       7.36
fast      1.08 V  85 C   6.68       0.106       6.48
fast      1.32 V  -20 C  7.73       0.490       7.59
fast      1.32 V  85 C   7.18       0.322       6.99
ss_bcs    1.08 V  85 C   6.51       0.135       6.32
ff_bcs    1.08 V  85 C   6.68       0.106       6.48
========  ======  =====  =========  ==========  =====================

Top, 0.38 V a side with 45/55 duty and 10 ps of skew:

========  ======  =====  =========  ==========  ===========
Corner    Supply  Temp   Gain (dB)  Margin (V)  P1dB (dBm)
========  ======  =====  =========  ==========  ===========
tt        1.08 V  -20 C  7.68       0.122       -10.70
tt        1.08 V  85 C   7.12       -0.032      -9.37
tt        1.32 V  -20 C  7.84       0.341       -10.58
tt        1.32 V  85 C   7.48       0.184       -8.44
slow      1.08 V  -20 C  7.64       0.163       -11.40
slow      1.08 V  85 C   7.11       0.014       -9.81
slow      1.32 V  -20 C  7.80       0.381       -11.31
slow      1.32 V  85 C   7.41       0.230       -8.98
fast      1.08 V  -20 C  7.77       0.083       -9.77
fast      1.08 V  85 C   7.14       -0.082      -8.94
fast      1.32 V  -20 C  7.93       0.302       -9.63
fast      1.32 V  85 C   7.65       0.133       -7.73
ss_bcs    1.08 V  85 C   7.03       -0.055      -8.63
ff_bcs    1.08 V  85 C   7.14       -0.082      -8.94
========  ======  =====  =========  ==========  ===========

The gain at the bottom binds at 85 C and 1.08 V at every corner, the gain
at the top at the same point, and P1dB at the top at -20 C and 1.08 V. The
rows lo_window_gain and lo_window_top_gain in ``signoff/huamix.toml`` are
aimed at 85 C and 1.08 V, and lo_window_p1db at -20 C and 1.08 V.
``signoff/huamix_window.toml`` runs all three and the nominal gain with ss
MOS and bcs passives at 85 C and 1.08 V. With ff MOS and bcs passives it
runs only lo_window_p1db, because that point is the fast corner of
``signoff/huamix.toml`` at 1.08 V and 85 C, where the other rows already
run (``doc/design_review.rst``, R30). The lowest gain at the bottom, 6.51 dB, and the lowest
P1dB at the top, -11.40 dBm, leave 0.51 dB and 3.6 dB to the rows.

LO edges, gain in dB at 1.08 V at each temperature end, and at the two
crossings at their own 85 C:

========  =====  ===============  ===============  ===========
Corner    Temp   120 ps, 0.19 V   60 ps, 0.19 V    sine, 0.38 V
========  =====  ===============  ===============  ===========
tt        -20 C  6.86             7.53             7.37
tt        85 C   5.95             6.81             6.80
slow      -20 C  7.02             7.58             7.44
slow      85 C   6.24             6.96             6.89
fast      -20 C  6.75             7.51             7.44
fast      85 C   5.67             6.68             6.84
ss_bcs    85 C   5.53             6.51             6.65
ff_bcs    85 C   5.67             6.68             6.84
========  =====  ===============  ===============  ===========

With 120 ps ramps the gain at 0.19 V misses 6 dB at 85 C, because the quad
spends twice as long near its crossing. At 0.22 and 0.25 V the same bench
reads 6.03 and 6.34 dB with ss MOS and bcs passives and 6.20 and 6.53 dB
with ff MOS and bcs passives, at 85 C and 1.08 V (``signoff sim
sweeps/lo_window.toml lo_window_gain --corner ss_bcs,fast_low --at
vdd=1.08 --at temp=85 --at duty=0.5 --at skew=0 --at tedge=120p --at
alo=0.22,0.25``). A sine of the top amplitude holds 6.65 dB at its worst.

The LO pin presents 95 ohm in series with 117 fF a side at 2.44 GHz with
the LO switching at 0.25 V a side, 94 ohm and 117 fF at 0.19 V and 97 ohm
and 116 fF at 0.38 V, from the fundamentals of the pin voltage and current
over LO periods 11 to 20 at tt (``benches/lo_pin.sp``, ``signoff sim
sweeps/lo_window.toml lo_pin --corner tt --at alo=0.19,0.25,0.38``,
extracted core of the f9bce20 layout). The same run reads 88 ohm and
121 fF as a small signal at the operating point, where the quad sits at
its crossing. Taking 0.49 pF for the coupling capacitor, the gate side is
about 0.15 pF, so about 75 % of the pin amplitude reaches the gate,
against 90 % with the switches of half the width.
