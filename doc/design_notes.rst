Design notes
============

Each entry is a design failure met on the way, its cause and its fix. Figures name the run
that made them. All come from schematic simulation (no layout is extracted yet).

Core and amplitude regulator
----------------------------

- **Regulator loop oscillated under a fixed motional current.** With a 0.3 us filter (100 kohm,
  3 pF) and a strong detector, the base amplitude at a fixed 550 uA swung by 30 % at about
  1 MHz in the dipolar run of the core alone (ideal 1.2 V rail, tt). The detector, the filter
  and the slow self-bias of the emitter and base nodes form a loop with too much gain for one
  fast pole. We raised the filter to 0.6 us (200 kohm, 3 pF). The envelope then settles within
  one step, and a run with every step held twice as long moved Rd by less than 1 ohm.
- **MOS detector rectified too weakly.** An sg13_lv NMOS detector (40/0.15 um) in moderate
  inversion raised its mean current only from 58 to 93 uA at 106 mV of swing, so the sink
  was never cut far enough and the equilibrium sat near 850 uA. We replaced it with an
  npn13G2 (Nx = 1), whose mean current grows as I0(A/VT), with a diode replica setting its
  idle current.
- **Detector bias walked off.** With 500 kohm from the replica, the rectified base current
  of the npn detector pulled its own bias down by up to 170 mV, and the 2 pF on the reference
  node let that node swing 350 mV peak to peak, so the mirror followed neither average. We
  cut the bias resistor to 50 kohm and put 10 pF on the reference node. The equilibrium then
  fell from about 850 to 555 uA at tt.
