# cosim: zvs_search in ngspice through d_cosim + Verilator

`zvs_search_cosim.sv` wraps `rtl/zvs_search.sv` with one input vector and
one output vector (vlnggen reorders scalar ports). The readout
(`read_strobe`, `read_data`) is tied off inside the wrapper, since no deck
reads the codes back. In the d_cosim instance the first node of each list is
the vector's MSB:

| d_cosim input # | `in[]` | signal           | d_cosim output # | `out[]` | signal    |
|-----------------|--------|------------------|------------------|---------|-----------|
| 0               | 12     | clk (CAL_CLK)    | 0                | 8       | done      |
| 1               | 11     | en               | 1..4             | 7..4    | code_p[3:0] |
| 2               | 10     | det_p            | 5..8             | 3..0    | code_n[3:0] |
| 3               | 9      | det_n            |                  |         |           |
| 4               | 8      | preset           |                  |         |           |
| 5..8            | 7..4   | preset_code_p[3:0] |                |         |           |
| 9..12           | 3..0   | preset_code_n[3:0] |                |         |           |

```
adut [clk en det_p det_n preset pcp3 pcp2 pcp1 pcp0 pcn3 pcn2 pcn1 pcn0]
+    [done cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0] zvs
.model zvs d_cosim simulation="<root>/build/cosim/zvs_search_cosim.so" delay=200p
```

Build: `make -f mk/logic.mk cosim` (from the project root) gives
`build/cosim/zvs_search_cosim.so`. Smoke: `make -f mk/logic.mk cosim-smoke`
or `ngspice -b cosim/smoke.sp`.

Library path: ngspice does not expand `$ROOT` in netlist lines, so
`smoke.sp` builds its circuit in `.control` with `circbyline`, where control
variables are substituted. `root` = ngspice variable `root` (`ngspice -D
root=...`), else environment `ROOT`, else `.`.
With `ROOT` unset ngspice prints a harmless `Error: ROOT: no such variable.`

Notes: d_cosim outputs start at 0 and Verilator applies the asynchronous
reset only on an event, so until the first CAL_CLK edge or en change the
cosim codes read 0000, not the reset value 1000 (simulation artefact only).
`ngspice -b` returns 0 even when a deck fails; check the `smoke: PASS` line.
