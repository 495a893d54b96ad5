# Follower share at 1.5 V, attempt 2: wider and shorter followers

Followers of 16 um and 32 um at 0.35 um behind a current limit, and one of 20 um at 0.5 um, were tried for
a lower VSG at the follower's share of the pull-up.

| Follower          | tt    | ss_hot | ss_cold | Cost                                                        |
|-------------------|-------|--------|---------|-------------------------------------------------------------|
| 16 um at 0.35 um  | 0.559 | 0.358  | not run | EA_OUT reached its ceiling from 0.2 to 5 mA at ff_hot        |
| 32 um at 0.35 um  | 0.669 | 0.473  | not run | the same, gate pole 1.4 times the crossing at ff_hot         |
| 20 um at 0.5 um   | 0.199 | 0.090  | 0.0007  | gate pole 2.89 times the crossing at ff_hot, 1 mA            |

Figures from buffer_loop at 1.5 V and 20 mA, and at ff_hot over the loads (schematic). A follower wide
enough to carry its share at tt conducts at so small a VSG at ff_hot that the gate pole row fails there, so
none was kept, and at ss_cold none came near 0.5.
