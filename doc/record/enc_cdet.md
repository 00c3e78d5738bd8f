# ENC against strip capacitance: written by make enc-cdet on commit 9d3d1b3

enc at tt and ff_70c, cdet 2, 5, 10 and 20 pF, extracted core

enc tt cdet=2p: strip_current_na=0.20085, noise_uv=1620.3, base=0.34906, csa_base=0.44017, peak=0.45984, baseline_shift_mv=0.0026, gain_uv_per_e=4.4371, enc_e=365.18
enc tt cdet=5p: strip_current_na=0.20085, noise_uv=1791.3, base=0.34906, csa_base=0.44017, peak=0.45779, baseline_shift_mv=0.0019, gain_uv_per_e=4.3549, enc_e=411.33
enc tt cdet=10p: strip_current_na=0.20085, noise_uv=2176.9, base=0.34906, csa_base=0.44017, peak=0.45451, baseline_shift_mv=0.0026, gain_uv_per_e=4.2236, enc_e=515.41
enc tt cdet=20p: strip_current_na=0.20085, noise_uv=3052.6, base=0.34906, csa_base=0.44017, peak=0.44847, baseline_shift_mv=0.0031, gain_uv_per_e=3.9817, enc_e=766.64
enc ff_70c cdet=2p: strip_current_na=0.20106, noise_uv=1962, base=0.34317, csa_base=0.52265, peak=0.46376, baseline_shift_mv=0.0031, gain_uv_per_e=4.83, enc_e=406.2
enc ff_70c cdet=5p: strip_current_na=0.20106, noise_uv=2168, base=0.34317, csa_base=0.52265, peak=0.46116, baseline_shift_mv=0.0031, gain_uv_per_e=4.726, enc_e=458.74
enc ff_70c cdet=10p: strip_current_na=0.20106, noise_uv=2628.9, base=0.34317, csa_base=0.52265, peak=0.45705, baseline_shift_mv=0.0013, gain_uv_per_e=4.5614, enc_e=576.33
enc ff_70c cdet=20p: strip_current_na=0.20106, noise_uv=3654.4, base=0.34317, csa_base=0.52265, peak=0.44955, baseline_shift_mv=0.0012, gain_uv_per_e=4.2608, enc_e=857.67
