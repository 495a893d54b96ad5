# Follower share at 1.5 V, attempt 3: replica-tailed floor assist

A second tail for the floor assist, mirrored from the replica (XAR) into its own copy of the pair (XA3 and
XA4 against FLOOR), with a clamp XAC on GATE, was built so that the assist's current and the gate pole
follow the load where the follower cannot carry the gate.

| Pair          | tt    | ss_hot | ss_cold |
|---------------|-------|--------|---------|
| 4 um          | 0.094 | 0.043  | 0.0005  |
| 12 um (kept)  | 0.081 | 0.036  | 0.0004  |

Figures from buffer_loop at 1.5 V and 20 mA (schematic). The assist holds the gate pole row at every corner,
but it does not move the share: at ss_cold the follower's VSG alone (0.72 V) exceeds the 0.49 V of GATE that
the pass device needs, and at tt and ss_hot EA_OUT would have to sit at 0.05 and 0.01 V, below the
amplifier's floor of about 0.2 V.
