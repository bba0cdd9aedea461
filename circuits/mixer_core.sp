.subckt mixer_core vcc gnd rf rfp rfn rfct lo lop lon loct outp outn vbm vblo

* LOWER PAIR
* Each side is two Nx = 2 halves with their own resistor, drawn ABBA.
xq1a ta rfp e1a gnd npn13G2 Nx=2 $ 0.85 mA per emitter, fT near 280 GHz
xq1b ta rfp e1b gnd npn13G2 Nx=2
xq2a tb rfn e2a gnd npn13G2 Nx=2
xq2b tb rfn e2b gnd npn13G2 Nx=2
xr1a e1a gnd gnd rsil w=2.8e-6 l=16.46e-6 b=0 $ 44 ohm, 75 mV at 1.7 mA, the same rsil as the loads, 8 contacts a head
xr1b e1b gnd gnd rsil w=2.8e-6 l=16.46e-6 b=0
xr2a e2a gnd gnd rsil w=2.8e-6 l=16.46e-6 b=0
xr2b e2b gnd gnd rsil w=2.8e-6 l=16.46e-6 b=0

* RF BALUN TUNING
* The balun couples at only 0.6, so both windings are tuned and the match
* comes from the coupled pair of resonators. The termination sets the real part
* near 460 ohm differential. It is rsil, so the voltage at the bases falls at
* the fast corners, where the lower pair's degeneration voltage is least, and
* rises at slow_hot, where the chain gain is least. The caps are sized with
* the drawn wiring and the routes to the pins.
xc11 rf gnd cap_cmim w=2.4e-6 l=2.4e-6 $ 9 fF, the least with a legal top plate
xc12 rfp rfn cap_cmim w=2.4e-6 l=2.4e-6 $ 9 fF, the least with a legal top plate, so the lower pair and the routes tune the secondary
xr11 rfp rfct gnd rsil w=0.5e-6 l=14.6e-6 b=0 $ 230 ohm at tt, lower at fast_cold and higher at slow_hot
xr12 rfn rfct gnd rsil w=0.5e-6 l=14.6e-6 b=0

* LO BALUN TUNING
* The drawn lop and lon buses carry the secondary's tuning capacitance.
xc13 lo gnd cap_cmim w=3.7e-6 l=3.7e-6 $ 20 fF
xr13 lop loct gnd rppd w=4e-6 l=2.6e-6 b=0 $ 185 ohm, a larger LO swing for the slow quad
xr14 lon loct gnd rppd w=4e-6 l=2.6e-6 b=0

* QUAD
* Every switch is six instances, because the kit draws an area mismatch for
* each instance whatever its Nx. The emitter resistors set the DC split and
* with it the offset. Each is a short rppd, because an rsil of the same value
* loads the emitter with several fF to substrate. The IF current of a pair
* circulates through both switches' resistors, so every ohm here costs gain.
xq3a outp lop s3a gnd npn13G2 Nx=1 $ 0.28 mA each at balance
xq3b outp lop s3b gnd npn13G2 Nx=1
xq3c outp lop s3c gnd npn13G2 Nx=1
xq3d outp lop s3d gnd npn13G2 Nx=1
xq3e outp lop s3e gnd npn13G2 Nx=1
xq3f outp lop s3f gnd npn13G2 Nx=1
xr3a s3a ta gnd rppd w=1.9e-6 l=0.7e-6 b=0 $ 133 ohm, 37 mV at balance, for 8 mV rms offset with margin
xr3b s3b ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr3c s3c ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr3d s3d ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr3e s3e ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr3f s3f ta gnd rppd w=1.9e-6 l=0.7e-6 b=0

xq4a outn lon s4a gnd npn13G2 Nx=1
xq4b outn lon s4b gnd npn13G2 Nx=1
xq4c outn lon s4c gnd npn13G2 Nx=1
xq4d outn lon s4d gnd npn13G2 Nx=1
xq4e outn lon s4e gnd npn13G2 Nx=1
xq4f outn lon s4f gnd npn13G2 Nx=1
xr4a s4a ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr4b s4b ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr4c s4c ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr4d s4d ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr4e s4e ta gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr4f s4f ta gnd rppd w=1.9e-6 l=0.7e-6 b=0

xq5a outp lon s5a gnd npn13G2 Nx=1
xq5b outp lon s5b gnd npn13G2 Nx=1
xq5c outp lon s5c gnd npn13G2 Nx=1
xq5d outp lon s5d gnd npn13G2 Nx=1
xq5e outp lon s5e gnd npn13G2 Nx=1
xq5f outp lon s5f gnd npn13G2 Nx=1
xr5a s5a tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr5b s5b tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr5c s5c tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr5d s5d tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr5e s5e tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr5f s5f tb gnd rppd w=1.9e-6 l=0.7e-6 b=0

xq6a outn lop s6a gnd npn13G2 Nx=1
xq6b outn lop s6b gnd npn13G2 Nx=1
xq6c outn lop s6c gnd npn13G2 Nx=1
xq6d outn lop s6d gnd npn13G2 Nx=1
xq6e outn lop s6e gnd npn13G2 Nx=1
xq6f outn lop s6f gnd npn13G2 Nx=1
xr6a s6a tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr6b s6b tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr6c s6c tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr6d s6d tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr6e s6e tb gnd rppd w=1.9e-6 l=0.7e-6 b=0
xr6f s6f tb gnd rppd w=1.9e-6 l=0.7e-6 b=0

* LOADS
* The loads are rsil like the lower-pair degeneration, so the gain ratio holds
* over process, and their rise with temperature offsets the rise of VT/I.
* Each is two halves, drawn ABBA.
xr7a vcc m7 gnd rsil w=5.2e-6 l=38.5e-6 b=0 $ 2 x 53.5 ohm, 0.35 V at 3.4 mA at slow_cold, 15 contacts a head for 3.5 mA
xr7b m7 outp gnd rsil w=5.2e-6 l=38.5e-6 b=0
xr8a vcc m8 gnd rsil w=5.2e-6 l=38.5e-6 b=0
xr8b m8 outn gnd rsil w=5.2e-6 l=38.5e-6 b=0
xc7 vcc outp cap_cmim w=8.2e-6 l=8.2e-6 $ 100 fF, with the wiring a pole near 10 GHz
xc8 vcc outn cap_cmim w=8.2e-6 l=8.2e-6

* SUPPLY
xc15 vcc gnd cap_cmim w=36.5e-6 l=36.5e-6 $ 2 pF, local decoupling

* BIAS
xr9 vbm rfct gnd rppd w=4e-6 l=1.3e-6 b=0 $ 100 ohm, 2 mV of base current drop
xc9 rfct gnd cap_cmim w=26e-6 l=26e-6 $ 1 pF
xr10 vblo loct gnd rppd w=4e-6 l=1.3e-6 b=0
xc10 loct gnd cap_cmim w=26e-6 l=26e-6
.ends mixer_core
