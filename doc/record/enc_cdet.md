# ENC against strip capacitance: written by make enc-cdet on commit 6d220c9

enc at tt and ff_70c, cdet 2, 5, 10 and 20 pF, extracted core

enc tt cdet=2p: strip_current_na=0.20085, noise_uv=1620, base=0.34906, csa_base=0.44017, peak=0.45985, baseline_shift_mv=0.0026, gain_uv_per_e=4.4376, enc_e=365.06
enc tt cdet=5p: strip_current_na=0.20085, noise_uv=1791, base=0.34906, csa_base=0.44017, peak=0.4578, baseline_shift_mv=0.0026, gain_uv_per_e=4.3555, enc_e=411.21
enc tt cdet=10p: strip_current_na=0.20085, noise_uv=2176.7, base=0.34906, csa_base=0.44017, peak=0.45452, baseline_shift_mv=0.0034, gain_uv_per_e=4.2241, enc_e=515.31
enc tt cdet=20p: strip_current_na=0.20085, noise_uv=3052.6, base=0.34906, csa_base=0.44017, peak=0.44848, baseline_shift_mv=0.0034, gain_uv_per_e=3.9822, enc_e=766.56
enc ff_70c cdet=2p: strip_current_na=0.20106, noise_uv=1961.5, base=0.34317, csa_base=0.52265, peak=0.46377, baseline_shift_mv=0.0013, gain_uv_per_e=4.8306, enc_e=406.06
enc ff_70c cdet=5p: strip_current_na=0.20106, noise_uv=2167.7, base=0.34317, csa_base=0.52265, peak=0.46118, baseline_shift_mv=0.0015, gain_uv_per_e=4.7266, enc_e=458.61
enc ff_70c cdet=10p: strip_current_na=0.20106, noise_uv=2628.7, base=0.34317, csa_base=0.52265, peak=0.45706, baseline_shift_mv=0.0002, gain_uv_per_e=4.5619, enc_e=576.22
enc ff_70c cdet=20p: strip_current_na=0.20106, noise_uv=3654.4, base=0.34317, csa_base=0.52265, peak=0.44956, baseline_shift_mv=0.0002, gain_uv_per_e=4.2613, enc_e=857.58
