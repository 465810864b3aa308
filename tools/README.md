# Tools

## gm/ID tables

`gmid.py build` simulates sg13_hv_nmos and sg13_hv_pmos in ngspice with the kit's PSP models and writes one CSV a device and corner to build/gmid/ (`nmos_tt.csv`, `pmos_ss.csv` and so on). It needs PDK_ROOT and ngspice, runs one ngspice process a corner with at most two at once, and exits non-zero if ngspice fails or a column or point is missing.

| corner | model section | temperature |
|---|---|---|
| tt | mos_tt | 27 °C |
| ss | mos_ss | -40 °C |
| ff | mos_ff | 105 °C |

The device is W 10 µm in two fingers with source and bulk tied. L is 0.45, 1, 2, 5 and 10 µm, VGS runs from 0 to 2 V in 10 mV steps, and VDS is 0.5 and 1.5 V. PMOS voltages are stored as magnitudes (VSG, VSD). The first line of each file is a comment that names the generator and the row count, which the reader checks to detect a truncated file.

| column | unit | meaning |
|---|---|---|
| l_um | µm | drawn length |
| vgs | V | gate-source voltage |
| vds | V | drain-source voltage |
| id_per_w | A/µm | drain current over the total width |
| gm_id | 1/V | gm/ID |
| gds_id | 1/V | gds/ID |
| vt | V | threshold voltage reported by the model (vth) |
| cgg_per_w | F/µm | total gate capacitance over the total width |
| ft | Hz | gm/(2π cgg) |

gm, gds, cgg and vth are the PSP operating-point values, not finite differences. tests/test_gmid.py checks gm/ID and the current against a finite difference of plain ngspice operating points.

## Lookup

```
python3 tools/gmid.py lookup --device pmos --corner tt --l 10 --gmid 20
```

prints the VGS and id_per_w at that gm/ID (VDS 1.5 V unless `--vds 0.5` is given). The solution is taken on the falling branch above the gm/ID peak. An L between two tabulated lengths is interpolated linearly in L (log of the current), and a gm/ID or L outside the table is an error. `ss_cold` and `ff_hot` are accepted for ss and ff. From Python, `gmid.lookup(device, corner, l_um, gm_id, vds)` returns `(vgs, id_per_w)`.
