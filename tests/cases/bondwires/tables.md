# pa405 tables for the generator tests

The README's pin table with three 2.5 mm loops for Ld, a fixed input of the tests.

### pa405 pins

Positions count from the top on the west and east edges, from the left on the north edge and from the right on the south edge. Only the supplies, the grounds and the coil pads carry wires in the model. rfin and rfout keep the benches' own pad model and the control pins are driven on the die, but each keeps its place on the edge. The die net of a coil's end pad is the port it is joined to (ld_top to vdd and lc_top to vdd_pa), and an inner pad is a net of its own.

| Pin | Edge | Position | Bondwire | Die net |
| --- | --- | --- | --- | --- |
| vdd | west | 1 | supply | vdd |
| rfin | west | 2 | none | rfin |
| vss | west | 3 | ground | vss |
| pd | west | 4 | none | pd |
| bias_code0 | west | 5 | none | bias_code0 |
| bias_code1 | west | 6 | none | bias_code1 |
| bias_code2 | west | 7 | none | bias_code2 |
| ld_top | north | 1 | Ld | vdd |
| ld_1 | north | 2 | Ld | ld_1 |
| ld_2 | north | 3 | Ld | ld_2 |
| ld | north | 4 | Ld | ld |
| vdd_pa | east | 1 | supply | vdd_pa |
| rfout | east | 2 | none | rfout |
| vss_pa | east | 3 | ground | vss_pa |
| lc_top | south | 1 | Lc | vdd_pa |
| lc | south | 2 | Lc | lc |

### pa405 coils

Ld is the driver's drain coil and Lc the power stage's. The loops of a coil are numbered from its supply end.

| Coil | Loop | From pad | To pad | Length (mm) |
| --- | --- | --- | --- | --- |
| Ld | 1 | ld_top | ld_1 | 2.5 |
| Ld | 2 | ld_1 | ld_2 | 2.5 |
| Ld | 3 | ld_2 | ld | 2.5 |
| Lc | 1 | lc_top | lc | 4.5 |

