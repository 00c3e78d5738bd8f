# Model breaks: written by corners/model_breaks.sh on commit 1a15837

The model bench compares the error model with the whole channel converting 8 fC on the
transistors: the code (model_agreement, within 3 LSB), and the hold node as the sink starts
(model_start_level, within 0.5 LSB), as the comparator falls (model_fall_level, within
0.3 LSB) and the count between (model_count, within 1 LSB). Each break is a patch in
doc/record/model_breaks/ that changes model/achrun_model.py only; it was applied to a clean
copy of commit 1a15837 with its build, and the model bench ran there with `signoff sim
signoff/achrun.toml model --corner CORNER --samples 0` (blocks from the extracted core and the
schematics, the whole channel on the extracted core with the logic co-simulated). The rows
marked none are the same commit without a patch. Errors are the model less the transistors,
in run-down steps of the corner.

| patch | corner | start error (LSB) | fall error (LSB) | count error (LSB) | model code | transistor code | model INL (LSB) | rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | tt | -0.21 | -0.08 | -0.36 | 114 | 114 | 0.15 | none |
| none | ss_0c | -0.09 | -0.07 | -0.34 | 118 | 118 | 0.28 | none |
| none | ss_70c | -0.20 | -0.08 | -0.41 | 116 | 117 | 0.28 | none |
| none | ff_70c | -0.12 | -0.06 | -0.32 | 106 | 106 | 0.26 | none |
| curvature_times_five | tt | 0.40 | -0.08 | 0.25 | 114 | 114 | 0.76 | none |
| curvature_times_five | ss_0c | 1.01 | -0.07 | 0.76 | 119 | 118 | 1.38 | model_start_level |
| curvature_times_five | ss_70c | 0.92 | -0.08 | 0.71 | 118 | 117 | 1.40 | model_start_level |
| curvature_times_five | ff_70c | 0.94 | -0.06 | 0.74 | 107 | 106 | 1.32 | model_start_level |
| no_comparator_delay | tt | -0.21 | 2.13 | -2.57 | 112 | 114 | 0.15 | model_fall_level, model_count |
| no_comparator_delay | ss_0c | -0.09 | 2.39 | -2.80 | 115 | 118 | 0.28 | model_fall_level, model_count |
| no_comparator_delay | ss_70c | -0.20 | 2.36 | -2.85 | 114 | 117 | 0.28 | model_fall_level, model_count |
| no_comparator_delay | ff_70c | -0.12 | 1.97 | -2.35 | 104 | 106 | 0.26 | model_fall_level, model_count |
| offset_sign | tt | -0.21 | 0.38 | -0.83 | 113 | 114 | 0.15 | model_fall_level |
| offset_sign | ss_0c | -0.09 | 0.80 | -1.21 | 117 | 118 | 0.28 | model_fall_level, model_count |
| offset_sign | ss_70c | -0.20 | 0.88 | -1.38 | 116 | 117 | 0.28 | model_fall_level, model_count |
| offset_sign | ff_70c | -0.12 | -0.01 | -0.36 | 106 | 106 | 0.26 | none |
| start_step_sign | tt | 0.44 | -0.08 | 0.29 | 114 | 114 | 0.15 | none |
| start_step_sign | ss_0c | 0.81 | -0.07 | 0.56 | 119 | 118 | 0.28 | model_start_level |
| start_step_sign | ss_70c | 0.81 | -0.08 | 0.60 | 117 | 117 | 0.28 | model_start_level |
| start_step_sign | ff_70c | 0.00 | -0.06 | -0.20 | 106 | 106 | 0.26 | none |
