# Pedestal over 200 samples: written by make pedestal-200 on commit c280e02

pedestal at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.85558 | LSB | ss_0c, sigma of 20 samples | 0.85558 | 0.85558 | met on the schematic |
| Pedestal sigma over 200 samples | at most 2 | 0.95621 | LSB | ss_0c, sigma of 200 samples | 0.95621 | 0.95621 | met on the schematic |
| Pedestal mean over 200 samples, against the specification's range for the 0 fC code | at least 4, at most 40 | 24.184 | LSB | ss_0c, mean of 200 samples | 24.184 | 24.184 | met on the schematic |
pedestal ss_0c mismatch: baseline_v=0.35117..0.35797(sigma 0.00117), holder_offset_mv=-4.2447..2.5838(sigma 1.1), vref_sh_mv=53.291..55.547(sigma 0.453), vh_v=0.27862..0.49128(sigma 0.0411), sink_current_na=388.17..407.77(sigma 2.62), c_hold_pf=4.4593..4.4634(sigma 0.000802), trip=0.29495..0.30485(sigma 0.00171), trip_v=0.29495..0.30485(sigma 0.00171), lsb_mv=2.1752..2.2849(sigma 0.0147), pedestal_lsb=21.495..26.759(sigma 0.956)

pedestal at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.88197 | LSB | ss_70c, sigma of 20 samples | 0.88197 | 0.88197 | met on the schematic |
| Pedestal sigma over 200 samples | at most 2 | 0.95936 | LSB | ss_70c, sigma of 200 samples | 0.95936 | 0.95936 | met on the schematic |
| Pedestal mean over 200 samples, against the specification's range for the 0 fC code | at least 4, at most 40 | 24.253 | LSB | ss_70c, mean of 200 samples | 24.253 | 24.253 | met on the schematic |
pedestal ss_70c mismatch: baseline_v=0.351..0.358(sigma 0.00118), holder_offset_mv=-5.1636..1.8681(sigma 1.14), vref_sh_mv=54.236..56.109(sigma 0.376), vh_v=0.28629..0.49959(sigma 0.0407), sink_current_na=390.19..406.22(sigma 2.14), c_hold_pf=4.4619..4.4662(sigma 0.000804), trip=0.29495..0.30495(sigma 0.00171), trip_v=0.29495..0.30495(sigma 0.00171), lsb_mv=2.1851..2.2748(sigma 0.0119), pedestal_lsb=21.638..26.749(sigma 0.959)

