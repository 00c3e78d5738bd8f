# ENC against strip capacitance: written by make enc-cdet on commit 75748a8

enc at tt and ff_70c, cdet 2, 5, 10 and 20 pF, extracted core

enc tt cdet=2p: strip_current_na=0.20085, noise_uv=1620.3, base=0.34906, csa_base=0.44017, peak=0.46539, baseline_shift_mv=0.0026, gain_uv_per_e=4.6593, enc_e=347.76
enc tt cdet=5p: strip_current_na=0.20085, noise_uv=1791.3, base=0.34906, csa_base=0.44017, peak=0.46323, baseline_shift_mv=0.0019, gain_uv_per_e=4.5731, enc_e=391.71
enc tt cdet=10p: strip_current_na=0.20085, noise_uv=2176.9, base=0.34906, csa_base=0.44017, peak=0.45979, baseline_shift_mv=0.0026, gain_uv_per_e=4.4351, enc_e=490.82
enc tt cdet=20p: strip_current_na=0.20085, noise_uv=3052.6, base=0.34906, csa_base=0.44017, peak=0.45345, baseline_shift_mv=0.0031, gain_uv_per_e=4.1811, enc_e=730.08
enc ff_70c cdet=2p: strip_current_na=0.20106, noise_uv=1962, base=0.34317, csa_base=0.52265, peak=0.46982, baseline_shift_mv=0.0031, gain_uv_per_e=5.0728, enc_e=386.76
enc ff_70c cdet=5p: strip_current_na=0.20106, noise_uv=2168, base=0.34317, csa_base=0.52265, peak=0.46709, baseline_shift_mv=0.0031, gain_uv_per_e=4.9635, enc_e=436.79
enc ff_70c cdet=10p: strip_current_na=0.20106, noise_uv=2628.9, base=0.34317, csa_base=0.52265, peak=0.46277, baseline_shift_mv=0.0013, gain_uv_per_e=4.7906, enc_e=548.76
enc ff_70c cdet=20p: strip_current_na=0.20106, noise_uv=3654.4, base=0.34317, csa_base=0.52265, peak=0.45489, baseline_shift_mv=0.0012, gain_uv_per_e=4.4749, enc_e=816.64
