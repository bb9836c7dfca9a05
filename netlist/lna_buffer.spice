* LNA output buffer
.subckt lna_buffer in out vb_sink vcc gnd

* Base stopper, about 9 ohm
* Keeps the follower's output resistance positive where the tank looks
* inductive. Its noise reaches rf_out almost unscaled, which sets the NF at
* the band edges, so it is kept this small. The kit's rppd is at least
* 0.5 um long, and 23 um of width gives 8.7 ohm at tt (8.1 to 9.3 ohm over
* the corners).
xrs in b gnd rppd w=23u l=0.5u

* Follower, two Nx=10 at 5 mA
* rb + re near 7 ohm gives a gain of 0.85 into 50 ohm.
xqf1 vcc b e gnd npn13G2 Nx=10
xqf2 vcc b e gnd npn13G2 Nx=10

* Sink, 5 mA: five Nx=10 units on vb_sink
xqs1 e vb_sink gnd gnd npn13G2 Nx=10
xqs2 e vb_sink gnd gnd npn13G2 Nx=10
xqs3 e vb_sink gnd gnd npn13G2 Nx=10
xqs4 e vb_sink gnd gnd npn13G2 Nx=10
xqs5 e vb_sink gnd gnd npn13G2 Nx=10

* Output coupling, 7.4 pF
* Under 7 ohm at 3.25 GHz, and it keeps |S22| at 0.1 GHz low enough for mu
xcout e out cap_cmim w=70u l=70u
.ends lna_buffer
