# Pipeline step times

Median of 3 runs per step, seconds, on 8 cores (shared machine; compare steps, not machines).

| cell | Magic GDS | DRC (run_drc.py) | LVS KLayout | LVS netgen | Magic RC extraction | ngspice vectors (typ) |
|---|---:|---:|---:|---:|---:|---:|
| sec_celem_1 | 0.3 | 10.9 | 4.4 | 0.5 | 0.4 | 1.2 |
| sec_dly10_1 | 0.4 | 15.8 | 5.4 | 0.5 | 0.5 | 1.0 |
| sec_dly6_1 | 0.4 | 15.0 | 4.6 | 0.4 | 0.4 | 0.6 |
| sec_dly8_1 | 0.3 | 13.9 | 5.1 | 0.5 | 0.4 | 0.9 |
| sec_tglat_1 | 0.4 | 14.9 | 4.8 | 0.5 | 0.4 | 1.2 |
| sec_xor2c_1 | 0.4 | 13.2 | 4.4 | 0.4 | 0.3 | 0.9 |
