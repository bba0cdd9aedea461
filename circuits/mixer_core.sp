.subckt mixer_core vcc gnd rf rfp rfn rfct lo lop lon loct outp outn vbm vblo

* LOWER PAIR
xq1 ta rfp e1 gnd npn13G2 Nx=4 $ 0.85 mA per emitter, fT near 280 GHz
xq2 tb rfn e2 gnd npn13G2 Nx=4
xr1 e1 gnd gnd rsil w=2e-6 l=5.1e-6 b=0 $ 22 ohm, 75 mV at 3.4 mA
xr2 e2 gnd gnd rsil w=2e-6 l=5.1e-6 b=0

* RF BALUN TUNING
* The balun couples at only 0.6, so both windings are tuned and the match
* comes from the coupled pair of resonators. The termination sets the real part
* near 95 ohm differential.
xc11 rf gnd cap_cmim w=4.8e-6 l=4.8e-6 $ 35 fF
xc12 rfp rfn cap_cmim w=5.3e-6 l=5.3e-6 $ 42 fF
xr11 rfp rfct gnd rppd w=8e-6 l=1.2e-6 b=0 $ 48 ohm
xr12 rfn rfct gnd rppd w=8e-6 l=1.2e-6 b=0

* LO BALUN TUNING
xc13 lo gnd cap_cmim w=3.7e-6 l=3.7e-6 $ 20 fF
xc14 lop lon cap_cmim w=2.6e-6 l=2.6e-6 $ 10 fF
xr13 lop loct gnd rppd w=4e-6 l=0.9e-6 b=0 $ 75 ohm, 0.4 V peak differential LO at 0 dBm
xr14 lon loct gnd rppd w=4e-6 l=0.9e-6 b=0

* QUAD
* Every switch is six instances, because the kit draws an area mismatch for
* each instance whatever its Nx. The emitter resistors set the DC split and
* with it the offset, and the capacitors across them keep the RF loss low.
xq3a outp lop s3a gnd npn13G2 Nx=1 $ 0.28 mA each at balance
xq3b outp lop s3b gnd npn13G2 Nx=1
xq3c outp lop s3c gnd npn13G2 Nx=1
xq3d outp lop s3d gnd npn13G2 Nx=1
xq3e outp lop s3e gnd npn13G2 Nx=1
xq3f outp lop s3f gnd npn13G2 Nx=1
xr3a s3a ta gnd rsil w=1e-6 l=19e-6 b=0 $ 141 ohm, 40 mV at balance
xr3b s3b ta gnd rsil w=1e-6 l=19e-6 b=0
xr3c s3c ta gnd rsil w=1e-6 l=19e-6 b=0
xr3d s3d ta gnd rsil w=1e-6 l=19e-6 b=0
xr3e s3e ta gnd rsil w=1e-6 l=19e-6 b=0
xr3f s3f ta gnd rsil w=1e-6 l=19e-6 b=0
xc3a s3a ta cap_cmim w=8.2e-6 l=8.2e-6 $ 100 fF, bypasses the resistor at RF and LO
xc3b s3b ta cap_cmim w=8.2e-6 l=8.2e-6
xc3c s3c ta cap_cmim w=8.2e-6 l=8.2e-6
xc3d s3d ta cap_cmim w=8.2e-6 l=8.2e-6
xc3e s3e ta cap_cmim w=8.2e-6 l=8.2e-6
xc3f s3f ta cap_cmim w=8.2e-6 l=8.2e-6

xq4a outn lon s4a gnd npn13G2 Nx=1
xq4b outn lon s4b gnd npn13G2 Nx=1
xq4c outn lon s4c gnd npn13G2 Nx=1
xq4d outn lon s4d gnd npn13G2 Nx=1
xq4e outn lon s4e gnd npn13G2 Nx=1
xq4f outn lon s4f gnd npn13G2 Nx=1
xr4a s4a ta gnd rsil w=1e-6 l=19e-6 b=0
xr4b s4b ta gnd rsil w=1e-6 l=19e-6 b=0
xr4c s4c ta gnd rsil w=1e-6 l=19e-6 b=0
xr4d s4d ta gnd rsil w=1e-6 l=19e-6 b=0
xr4e s4e ta gnd rsil w=1e-6 l=19e-6 b=0
xr4f s4f ta gnd rsil w=1e-6 l=19e-6 b=0
xc4a s4a ta cap_cmim w=8.2e-6 l=8.2e-6
xc4b s4b ta cap_cmim w=8.2e-6 l=8.2e-6
xc4c s4c ta cap_cmim w=8.2e-6 l=8.2e-6
xc4d s4d ta cap_cmim w=8.2e-6 l=8.2e-6
xc4e s4e ta cap_cmim w=8.2e-6 l=8.2e-6
xc4f s4f ta cap_cmim w=8.2e-6 l=8.2e-6

xq5a outp lon s5a gnd npn13G2 Nx=1
xq5b outp lon s5b gnd npn13G2 Nx=1
xq5c outp lon s5c gnd npn13G2 Nx=1
xq5d outp lon s5d gnd npn13G2 Nx=1
xq5e outp lon s5e gnd npn13G2 Nx=1
xq5f outp lon s5f gnd npn13G2 Nx=1
xr5a s5a tb gnd rsil w=1e-6 l=19e-6 b=0
xr5b s5b tb gnd rsil w=1e-6 l=19e-6 b=0
xr5c s5c tb gnd rsil w=1e-6 l=19e-6 b=0
xr5d s5d tb gnd rsil w=1e-6 l=19e-6 b=0
xr5e s5e tb gnd rsil w=1e-6 l=19e-6 b=0
xr5f s5f tb gnd rsil w=1e-6 l=19e-6 b=0
xc5a s5a tb cap_cmim w=8.2e-6 l=8.2e-6
xc5b s5b tb cap_cmim w=8.2e-6 l=8.2e-6
xc5c s5c tb cap_cmim w=8.2e-6 l=8.2e-6
xc5d s5d tb cap_cmim w=8.2e-6 l=8.2e-6
xc5e s5e tb cap_cmim w=8.2e-6 l=8.2e-6
xc5f s5f tb cap_cmim w=8.2e-6 l=8.2e-6

xq6a outn lop s6a gnd npn13G2 Nx=1
xq6b outn lop s6b gnd npn13G2 Nx=1
xq6c outn lop s6c gnd npn13G2 Nx=1
xq6d outn lop s6d gnd npn13G2 Nx=1
xq6e outn lop s6e gnd npn13G2 Nx=1
xq6f outn lop s6f gnd npn13G2 Nx=1
xr6a s6a tb gnd rsil w=1e-6 l=19e-6 b=0
xr6b s6b tb gnd rsil w=1e-6 l=19e-6 b=0
xr6c s6c tb gnd rsil w=1e-6 l=19e-6 b=0
xr6d s6d tb gnd rsil w=1e-6 l=19e-6 b=0
xr6e s6e tb gnd rsil w=1e-6 l=19e-6 b=0
xr6f s6f tb gnd rsil w=1e-6 l=19e-6 b=0
xc6a s6a tb cap_cmim w=8.2e-6 l=8.2e-6
xc6b s6b tb cap_cmim w=8.2e-6 l=8.2e-6
xc6c s6c tb cap_cmim w=8.2e-6 l=8.2e-6
xc6d s6d tb cap_cmim w=8.2e-6 l=8.2e-6
xc6e s6e tb cap_cmim w=8.2e-6 l=8.2e-6
xc6f s6f tb cap_cmim w=8.2e-6 l=8.2e-6

* LOADS
xr7 vcc outp gnd rppd w=8e-6 l=2.65e-6 b=0 $ 95 ohm, 0.33 V at 3.4 mA
xr8 vcc outn gnd rppd w=8e-6 l=2.65e-6 b=0
xc7 vcc outp cap_cmim w=11.5e-6 l=11.5e-6 $ 200 fF, pole near 8 GHz
xc8 vcc outn cap_cmim w=11.5e-6 l=11.5e-6

* BIAS
xr9 vbm rfct gnd rppd w=4e-6 l=1.3e-6 b=0 $ 100 ohm, 2 mV of base current drop
xc9 rfct gnd cap_cmim w=26e-6 l=26e-6 $ 1 pF
xr10 vblo loct gnd rppd w=4e-6 l=1.3e-6 b=0
xc10 loct gnd cap_cmim w=26e-6 l=26e-6

* WIRE LOADS
cw1 ta gnd 6f $ wire-load estimate
cw2 tb gnd 6f $ wire-load estimate
cw3 outp gnd 8f $ wire-load estimate
cw4 outn gnd 8f $ wire-load estimate
cw5 lop gnd 6f $ wire-load estimate
cw6 lon gnd 6f $ wire-load estimate
cw7 rfp gnd 3f $ wire-load estimate
cw8 rfn gnd 3f $ wire-load estimate
.ends mixer_core
