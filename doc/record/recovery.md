# Recovery runs: written by make recovery on commit 9d3d1b3

recovery at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery tt: base=0.34875, offset=-0.30416..1.5206, shaper_offset_10us_mv=1.4285, shaper_offset_20us_mv=-0.30416, shaper_offset_30us_mv=0.34109, shaper_offset_50us_mv=1.5206, shaper_offset_100us_mv=-0.01301, shaper_offset_200us_mv=-0.065029, shaper_offset_400us_mv=-0.041161, last=1.1566e-05, recovery_us=9.5663, csa_settled=0.0021821, powerup_csa_us=2182.1, sh_settled=0.0063243, powerup_shaper_us=6324.3, shaper_end_mv=0.00089818

recovery tt, as the deck printed: shaper_offset_10us_mv=1.42854, shaper_offset_20us_mv=-0.304164, shaper_offset_30us_mv=0.34109, shaper_offset_50us_mv=1.52057, shaper_offset_100us_mv=-0.0130103, shaper_offset_200us_mv=-0.0650288, shaper_offset_400us_mv=-0.0411607, recovery_us=9.56632, powerup_csa_us=2182.09, powerup_shaper_us=6324.3, shaper_end_mv=0.000898184

recovery at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_0c: base=0.35367, offset=-0.78423..8.614, shaper_offset_10us_mv=8.614, shaper_offset_20us_mv=-0.78423, shaper_offset_30us_mv=-0.54944, shaper_offset_50us_mv=0.20932, shaper_offset_100us_mv=0.41979, shaper_offset_200us_mv=-0.037362, shaper_offset_400us_mv=-0.028247, last=1.3371e-05, recovery_us=11.371, csa_settled=0.0034623, powerup_csa_us=3462.3, sh_settled=0.0093955, powerup_shaper_us=9395.5, shaper_end_mv=0.0074726

recovery ss_0c, as the deck printed: shaper_offset_10us_mv=8.61403, shaper_offset_20us_mv=-0.784228, shaper_offset_30us_mv=-0.549443, shaper_offset_50us_mv=0.209318, shaper_offset_100us_mv=0.419793, shaper_offset_200us_mv=-0.0373621, shaper_offset_400us_mv=-0.0282469, recovery_us=11.3709, powerup_csa_us=3462.32, powerup_shaper_us=9395.48, shaper_end_mv=0.00747259

recovery at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_70c: base=0.35366, offset=-0.099286..10.94, shaper_offset_10us_mv=10.94, shaper_offset_20us_mv=-0.01954, shaper_offset_30us_mv=0.26505, shaper_offset_50us_mv=1.2345, shaper_offset_100us_mv=0.27084, shaper_offset_200us_mv=-0.099286, shaper_offset_400us_mv=-0.075773, last=1.42e-05, recovery_us=12.2, csa_settled=0.0022594, powerup_csa_us=2259.4, sh_settled=0.0078221, powerup_shaper_us=7822.1, shaper_end_mv=0.0023143

recovery ss_70c, as the deck printed: shaper_offset_10us_mv=10.9397, shaper_offset_20us_mv=-0.0195395, shaper_offset_30us_mv=0.265051, shaper_offset_50us_mv=1.23451, shaper_offset_100us_mv=0.270839, shaper_offset_200us_mv=-0.0992863, shaper_offset_400us_mv=-0.0757732, recovery_us=12.1999, powerup_csa_us=2259.42, powerup_shaper_us=7822.1, shaper_end_mv=0.00231434

recovery at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ff_70c: base=0.34277, offset=-1.3092..1.7414, shaper_offset_10us_mv=-1.3092, shaper_offset_20us_mv=-0.13231, shaper_offset_30us_mv=1.7414, shaper_offset_50us_mv=0.95535, shaper_offset_100us_mv=-0.081227, shaper_offset_200us_mv=-0.053495, shaper_offset_400us_mv=-0.039167, last=9.7035e-06, recovery_us=7.7035, csa_settled=0.0011706, powerup_csa_us=1170.5, sh_settled=0.0040481, powerup_shaper_us=4048.1, shaper_end_mv=0.0014477

recovery ff_70c, as the deck printed: shaper_offset_10us_mv=-1.3092, shaper_offset_20us_mv=-0.132309, shaper_offset_30us_mv=1.74138, shaper_offset_50us_mv=0.955348, shaper_offset_100us_mv=-0.0812272, shaper_offset_200us_mv=-0.0534952, shaper_offset_400us_mv=-0.0391672, recovery_us=7.70353, powerup_csa_us=1170.55, powerup_shaper_us=4048.1, shaper_end_mv=0.00144772

