* LNA cascode stage
.subckt lna_cascode out base emit vcas gnd

* Q1, five Nx=10 units in one row
* 50 Nx units copy the bias reference (100 uA per Nx), and five units keep
* rb + re near 3 ohm. L_e's series R holds the current near 4.5 mA.
xq1a mid base emit gnd npn13G2 Nx=10
xq1b mid base emit gnd npn13G2 Nx=10
xq1c mid base emit gnd npn13G2 Nx=10
xq1d mid base emit gnd npn13G2 Nx=10
xq1e mid base emit gnd npn13G2 Nx=10

* Q2 cascode, one Nx=10 to keep the tank's collector load near 20 fF
xq2 out vcas mid gnd npn13G2 Nx=10

* Cbe extension, 105 fF
* With the 26 fF of base wiring in the drawn row, sets the effective fT to
* 45 GHz at tt and 30 GHz at ss_hot. Q1's own junction capacitance at
* 100 uA per Nx already holds fT to 58 GHz.
xcext base emit cap_cmim w=8.3u l=8.3u

* Cascode base decoupling, 1.35 pF
xcvcas vcas gnd cap_cmim w=30u l=30u
.ends lna_cascode
