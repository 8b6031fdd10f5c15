# Pipeline step times

Median of 3 runs per step, seconds, on 8 cores (shared machine; compare steps, not machines).

| cell | Magic GDS | DRC (run_drc.py) | LVS KLayout | LVS netgen | Magic RC extraction | ngspice vectors (typ) |
|---|---:|---:|---:|---:|---:|---:|
| sec_tglat_1 | 0.4 | 35.9 | 4.7 | 0.4 | 0.4 | 1.6 |
