# Follower share at 1.5 V, attempt 1: low-threshold shunt mirror

The follower's diode XND and shunt XNS1 to XNS8 were made low-threshold, with the 4 um follower XSF at
0.5 um, to give the follower more drain headroom at 1.5 V and 20 mA.

| Corner | Share before | Share with this attempt |
|--------|--------------|-------------------------|
| tt     | 0.085        | 0.109                   |
| ss_hot | 0.047        | 0.057                   |

Figures from buffer_loop at 1.5 V and 20 mA (schematic). The drain floor fell by about 0.11 V (buffer_table
at 1.5 V), but the gate floor, the EA_OUT floor plus the follower's VSG at its share, stayed 0.2 to 0.5 V
above the GATE that the pass device needs (0.804 against 0.599 V at tt, 0.840 against 0.560 V at ss_hot).
The low-threshold mirror was kept, because it costs nothing elsewhere, and the share stayed below 0.5.
