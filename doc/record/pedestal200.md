# Pedestal over 200 samples: written by make pedestal-200 on commit 6d220c9

pedestal at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.85054 | LSB | ss_0c, sigma of 20 samples | 0.85054 | 0.85054 | met on the schematic |
| Pedestal sigma over 200 samples | at most 2 | 0.9553 | LSB | ss_0c, sigma of 200 samples | 0.9553 | 0.9553 | met on the schematic |
| Pedestal mean over 200 samples, against the specification's range for the 0 fC code | at least 4, at most 40 | 24.186 | LSB | ss_0c, mean of 200 samples | 24.186 | 24.186 | met on the schematic |
pedestal ss_0c mismatch: baseline_v=0.35123..0.35784(sigma 0.00117), holder_offset_mv=-4.1598..2.4546(sigma 1.1), vref_sh_mv=53.291..55.547(sigma 0.453), vh_v=0.27797..0.48388(sigma 0.0423), sink_current_na=388.17..407.77(sigma 2.62), c_hold_pf=4.4593..4.4634(sigma 0.000802), trip=0.29495..0.30485(sigma 0.00171), trip_v=0.29495..0.30485(sigma 0.00171), lsb_mv=2.1752..2.2849(sigma 0.0147), pedestal_lsb=21.474..26.785(sigma 0.955)

pedestal at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.87659 | LSB | ss_70c, sigma of 20 samples | 0.87659 | 0.87659 | met on the schematic |
| Pedestal sigma over 200 samples | at most 2 | 0.95824 | LSB | ss_70c, sigma of 200 samples | 0.95824 | 0.95824 | met on the schematic |
| Pedestal mean over 200 samples, against the specification's range for the 0 fC code | at least 4, at most 40 | 24.254 | LSB | ss_70c, mean of 200 samples | 24.254 | 24.254 | met on the schematic |
pedestal ss_70c mismatch: baseline_v=0.35112..0.35783(sigma 0.00118), holder_offset_mv=-5.0483..1.7024(sigma 1.14), vref_sh_mv=54.236..56.109(sigma 0.376), vh_v=0.28455..0.48987(sigma 0.0419), sink_current_na=390.19..406.22(sigma 2.14), c_hold_pf=4.4619..4.4662(sigma 0.000804), trip=0.29495..0.30495(sigma 0.00171), trip_v=0.29495..0.30495(sigma 0.00171), lsb_mv=2.1851..2.2748(sigma 0.0119), pedestal_lsb=21.612..26.783(sigma 0.958)

