# Recovery runs: written by make recovery on commit 8387408

recovery at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery tt: base=0.34875, offset=-0.43941..1.5735, shaper_offset_10us_mv=1.433, shaper_offset_20us_mv=-0.43941, shaper_offset_30us_mv=0.18559, shaper_offset_50us_mv=1.5735, shaper_offset_100us_mv=0.0051974, shaper_offset_200us_mv=-0.06545, shaper_offset_400us_mv=-0.040974, last=1.1583e-05, recovery_us=9.583, csa_settled=0.0021821, powerup_csa_us=2182.1, sh_settled=0.0063243, powerup_shaper_us=6324.3, shaper_end_mv=0.00089818

recovery at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_0c: base=0.35367, offset=-0.86726..9.0157, shaper_offset_10us_mv=9.0157, shaper_offset_20us_mv=-0.86726, shaper_offset_30us_mv=-0.6483, shaper_offset_50us_mv=0.090418, shaper_offset_100us_mv=0.4758, shaper_offset_200us_mv=-0.035678, shaper_offset_400us_mv=-0.026735, last=1.3409e-05, recovery_us=11.409, csa_settled=0.0034623, powerup_csa_us=3462.3, sh_settled=0.0093955, powerup_shaper_us=9395.5, shaper_end_mv=0.0074726

recovery at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ss_70c: base=0.35366, offset=-0.10852..12.199, shaper_offset_10us_mv=12.199, shaper_offset_20us_mv=0.12879, shaper_offset_30us_mv=0.16113, shaper_offset_50us_mv=1.2564, shaper_offset_100us_mv=0.3042, shaper_offset_200us_mv=-0.10852, shaper_offset_400us_mv=-0.081213, last=1.4706e-05, recovery_us=12.706, csa_settled=0.0022594, powerup_csa_us=2259.4, sh_settled=0.0078221, powerup_shaper_us=7822.1, shaper_end_mv=0.0023143

recovery at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
recovery ff_70c: base=0.34277, offset=-1.4836..1.5432, shaper_offset_10us_mv=-1.4836, shaper_offset_20us_mv=-0.39661, shaper_offset_30us_mv=1.5432, shaper_offset_50us_mv=1.0816, shaper_offset_100us_mv=-0.079196, shaper_offset_200us_mv=-0.054804, shaper_offset_400us_mv=-0.037416, last=9.7183e-06, recovery_us=7.7183, csa_settled=0.0011706, powerup_csa_us=1170.5, sh_settled=0.0040481, powerup_shaper_us=4048.1, shaper_end_mv=0.0014477

