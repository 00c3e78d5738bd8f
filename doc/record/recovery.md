# Recovery runs: written by make recovery on commit 6d220c9

recovery at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery tt: base=0.34875, offset=-0.305..1.5044, shaper_offset_10us_mv=1.435, shaper_offset_20us_mv=-0.30501, shaper_offset_30us_mv=0.34367, shaper_offset_50us_mv=1.5044, shaper_offset_100us_mv=-0.0097241, shaper_offset_200us_mv=-0.064928, shaper_offset_400us_mv=-0.045237, last=1.1568e-05, recovery_us=9.5681, csa_settled=0.0021828, powerup_csa_us=2182.8, sh_settled=0.0063257, powerup_shaper_us=6325.7, shaper_end_mv=0.0040093

recovery tt, as the deck printed: shaper_offset_10us_mv=1.435, shaper_offset_20us_mv=-0.305005, shaper_offset_30us_mv=0.343674, shaper_offset_50us_mv=1.5044, shaper_offset_100us_mv=-0.00972407, shaper_offset_200us_mv=-0.0649282, shaper_offset_400us_mv=-0.0452373, recovery_us=9.56811, powerup_csa_us=2182.84, powerup_shaper_us=6325.74, shaper_end_mv=0.00400928

recovery at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_0c: base=0.35367, offset=-0.78357..8.6143, shaper_offset_10us_mv=8.6143, shaper_offset_20us_mv=-0.78357, shaper_offset_30us_mv=-0.54921, shaper_offset_50us_mv=0.2093, shaper_offset_100us_mv=0.41551, shaper_offset_200us_mv=-0.035485, shaper_offset_400us_mv=-0.027234, last=1.3371e-05, recovery_us=11.371, csa_settled=0.0030471, powerup_csa_us=3047.1, sh_settled=0.0089454, powerup_shaper_us=8945.4, shaper_end_mv=0.0005011

recovery ss_0c, as the deck printed: shaper_offset_10us_mv=8.61433, shaper_offset_20us_mv=-0.783567, shaper_offset_30us_mv=-0.549214, shaper_offset_50us_mv=0.2093, shaper_offset_100us_mv=0.415511, shaper_offset_200us_mv=-0.0354851, shaper_offset_400us_mv=-0.0272343, recovery_us=11.3709, powerup_csa_us=3047.12, powerup_shaper_us=8945.4, shaper_end_mv=0.000501105

recovery at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_70c: base=0.35366, offset=-0.096449..10.943, shaper_offset_10us_mv=10.943, shaper_offset_20us_mv=-0.016927, shaper_offset_30us_mv=0.26646, shaper_offset_50us_mv=1.2176, shaper_offset_100us_mv=0.27315, shaper_offset_200us_mv=-0.096449, shaper_offset_400us_mv=-0.072481, last=1.4202e-05, recovery_us=12.202, csa_settled=0.0022601, powerup_csa_us=2260.1, sh_settled=0.0078229, powerup_shaper_us=7822.9, shaper_end_mv=0.0032374

recovery ss_70c, as the deck printed: shaper_offset_10us_mv=10.9425, shaper_offset_20us_mv=-0.0169272, shaper_offset_30us_mv=0.266456, shaper_offset_50us_mv=1.21761, shaper_offset_100us_mv=0.273147, shaper_offset_200us_mv=-0.0964495, shaper_offset_400us_mv=-0.0724808, recovery_us=12.2019, powerup_csa_us=2260.14, powerup_shaper_us=7822.86, shaper_end_mv=0.00323744

recovery at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ff_70c: base=0.34277, offset=-1.3042..1.735, shaper_offset_10us_mv=-1.3042, shaper_offset_20us_mv=-0.12732, shaper_offset_30us_mv=1.735, shaper_offset_50us_mv=0.94271, shaper_offset_100us_mv=-0.078009, shaper_offset_200us_mv=-0.055255, shaper_offset_400us_mv=-0.03906, last=9.7042e-06, recovery_us=7.7042, csa_settled=0.0011707, powerup_csa_us=1170.7, sh_settled=0.0040488, powerup_shaper_us=4048.8, shaper_end_mv=0.0017005

recovery ff_70c, as the deck printed: shaper_offset_10us_mv=-1.30421, shaper_offset_20us_mv=-0.127323, shaper_offset_30us_mv=1.73497, shaper_offset_50us_mv=0.942714, shaper_offset_100us_mv=-0.0780092, shaper_offset_200us_mv=-0.0552546, shaper_offset_400us_mv=-0.0390597, recovery_us=7.70421, powerup_csa_us=1170.71, powerup_shaper_us=4048.83, shaper_end_mv=0.00170052

