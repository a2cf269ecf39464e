*------------------------------------------------------------------------------
* envelope.spice  bench instrument: the envelope of XG
*------------------------------------------------------------------------------
* An instrument of the model benches, outside the model: it loads nothing (EIN is an
* ideal buffer) and its output is read as a figure only.

*---- amplitude of a near-sinusoid ----
* The mean over about 1 us is taken off, the rest rectified and scaled by pi/2, then
* two poles at 1 MHz leave a ripple of 0.1 % at 40 MHz: ENV is the amplitude (V).
.subckt envelope IN ENV
EIN   inb   0     IN    0   1
RM    inb   mean  1k
CM    mean  0     1n
BREC  rec   0     V = 1.5707963 * abs(v(inb) - v(mean))
R1    rec   e1    1k
C1    e1    0     159p
EMID  e1b   0     e1    0   1
R2    e1b   ENV   1k
C2    ENV   0     159p
.ends envelope
