# Pedestal over 200 samples: written by make pedestal-200 on commit 5332fca

pedestal at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.89278 | LSB | ss_0c, sigma of 20 samples | 0.89278 | 0.89278 | met on the schematic |
| Pedestal sigma over 200 samples | at most 2 | 0.93596 | LSB | ss_0c, sigma of 200 samples | 0.93596 | 0.93596 | met on the schematic |
| Pedestal mean over 200 samples, against the specification's range for the 0 fC code | at least 4, at most 40 | 24.177 | LSB | ss_0c, mean of 200 samples | 24.177 | 24.177 | met on the schematic |
pedestal ss_0c mismatch: baseline_v=0.35021..0.35769(sigma 0.0012), holder_offset_mv=-5.2067..2.6699(sigma 1.13), vref_sh_mv=53.296..55.059(sigma 0.327), vh_v=0.30008..0.50572(sigma 0.0393), sink_current_na=388.87..406.01(sigma 2.85), c_hold_pf=4.4601..4.4652(sigma 0.00097), trip=0.29495..0.30445(sigma 0.00163), trip_v=0.29495..0.30445(sigma 0.00163), lsb_mv=2.1796..2.2751(sigma 0.0159), pedestal_lsb=21.32..26.882(sigma 0.936)

pedestal at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.90133 | LSB | ss_70c, sigma of 20 samples | 0.90133 | 0.90133 | met on the schematic |
| Pedestal sigma over 200 samples | at most 2 | 0.93317 | LSB | ss_70c, sigma of 200 samples | 0.93317 | 0.93317 | met on the schematic |
| Pedestal mean over 200 samples, against the specification's range for the 0 fC code | at least 4, at most 40 | 24.165 | LSB | ss_70c, mean of 200 samples | 24.165 | 24.165 | met on the schematic |
pedestal ss_70c mismatch: baseline_v=0.34981..0.35769(sigma 0.00122), holder_offset_mv=-6.2974..1.9532(sigma 1.17), vref_sh_mv=54.214..55.652(sigma 0.28), vh_v=0.31803..0.5225(sigma 0.0391), sink_current_na=391.14..405.03(sigma 2.34), c_hold_pf=4.4629..4.468(sigma 0.000967), trip=0.29485..0.30445(sigma 0.00162), trip_v=0.29485..0.30445(sigma 0.00162), lsb_mv=2.191..2.2682(sigma 0.013), pedestal_lsb=21.208..26.868(sigma 0.933)

