# Recovery runs: written by make recovery on commit d217cd0

recovery at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery tt: base=0.34874, offset=-2.6353..-0.2674, shaper_offset_10us_mv=-0.2674, shaper_offset_20us_mv=-2.6353, shaper_offset_30us_mv=-2.5219, shaper_offset_50us_mv=-0.70359, shaper_offset_100us_mv=-0.94024, shaper_offset_200us_mv=-0.37981, shaper_offset_400us_mv=-0.27755, last=3.2653e-05, recovery_us=30.652, csa_settled=0.0020063, powerup_csa_us=2006.3, sh_settled=0.0062298, powerup_shaper_us=6229.8, shaper_end_mv=1.8367e-06

recovery at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_0c: base=0.35375, offset=-1.2865..8.5414, shaper_offset_10us_mv=8.5414, shaper_offset_20us_mv=-1.0683, shaper_offset_30us_mv=-1.2865, shaper_offset_50us_mv=-1.1569, shaper_offset_100us_mv=-0.59303, shaper_offset_200us_mv=-0.3978, shaper_offset_400us_mv=-0.32295, last=1.336e-05, recovery_us=11.36, csa_settled=0.0025752, powerup_csa_us=2575.2, sh_settled=0.0084915, powerup_shaper_us=8491.5, shaper_end_mv=3.9574e-05

recovery at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_70c: base=0.35356, offset=-0.68002..12.861, shaper_offset_10us_mv=12.861, shaper_offset_20us_mv=1.5505, shaper_offset_30us_mv=0.74014, shaper_offset_50us_mv=0.32047, shaper_offset_100us_mv=-0.68002, shaper_offset_200us_mv=-0.61864, shaper_offset_400us_mv=-0.49083, last=1.6763e-05, recovery_us=14.763, csa_settled=0.0017249, powerup_csa_us=1724.9, sh_settled=0.0074058, powerup_shaper_us=7405.8, shaper_end_mv=0.00083194

recovery at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ff_70c: base=0.34227, offset=-5.8346..-0.21714, shaper_offset_10us_mv=-5.5671, shaper_offset_20us_mv=-5.8346, shaper_offset_30us_mv=-2.8049, shaper_offset_50us_mv=-2.3801, shaper_offset_100us_mv=-0.48576, shaper_offset_200us_mv=-0.32845, shaper_offset_400us_mv=-0.21714, last=3.2533e-05, recovery_us=30.533, csa_settled=0.0011044, powerup_csa_us=1104.4, sh_settled=0.0041445, powerup_shaper_us=4144.5, shaper_end_mv=0.0020789

