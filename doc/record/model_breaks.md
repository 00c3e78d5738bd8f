# Model breaks: written by corners/model_breaks.sh on commit 6d220c9

The model bench compares the error model with the whole channel converting 8 fC on the
transistors: the code (model_agreement, within 3 LSB), and the hold node as the sink starts
(model_start_level, within 0.5 LSB), as the comparator falls (model_fall_level, within
0.3 LSB) and the count between (model_count, within 1 LSB). Each break is a patch in
doc/record/model_breaks/ that changes model/achrun_model.py only; it was applied to a clean
copy of commit 6d220c9 with its build, and the model bench ran there with `signoff sim
signoff/achrun.toml model --corner CORNER --samples 0` (blocks from the extracted core and the
schematics, the whole channel on the extracted core with the logic co-simulated). The rows
marked none are the same commit without a patch. Errors are the model less the transistors,
in run-down steps of the corner.

| patch | corner | start error (LSB) | fall error (LSB) | count error (LSB) | model code | transistor code | model INL (LSB) | rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | tt | -0.19 | -0.07 | -0.35 | 110 | 110 | 0.14 | none |
| none | ss_0c | -0.13 | -0.08 | -0.35 | 113 | 114 | 0.25 | none |
| none | ss_70c | -0.21 | -0.07 | -0.41 | 112 | 113 | 0.26 | none |
| none | ff_70c | -0.10 | -0.07 | -0.27 | 102 | 102 | 0.25 | none |
| curvature_times_five | tt | 0.36 | -0.07 | 0.20 | 110 | 110 | 0.69 | none |
| curvature_times_five | ss_0c | 0.87 | -0.08 | 0.65 | 114 | 114 | 1.25 | model_start_level |
| curvature_times_five | ss_70c | 0.83 | -0.07 | 0.63 | 113 | 113 | 1.30 | model_start_level |
| curvature_times_five | ff_70c | 0.91 | -0.07 | 0.73 | 103 | 102 | 1.25 | model_start_level |
| no_comparator_delay | tt | -0.19 | 2.13 | -2.55 | 107 | 110 | 0.14 | model_fall_level, model_count |
| no_comparator_delay | ss_0c | -0.13 | 2.38 | -2.81 | 111 | 114 | 0.25 | model_fall_level, model_count |
| no_comparator_delay | ss_70c | -0.21 | 2.36 | -2.84 | 110 | 113 | 0.26 | model_fall_level, model_count |
| no_comparator_delay | ff_70c | -0.10 | 1.96 | -2.31 | 100 | 102 | 0.25 | model_fall_level, model_count |
| offset_sign | tt | -0.19 | 0.39 | -0.81 | 109 | 110 | 0.14 | model_fall_level |
| offset_sign | ss_0c | -0.13 | 0.79 | -1.22 | 112 | 114 | 0.25 | model_fall_level, model_count |
| offset_sign | ss_70c | -0.21 | 0.89 | -1.37 | 111 | 113 | 0.26 | model_fall_level, model_count |
| offset_sign | ff_70c | -0.10 | -0.03 | -0.32 | 102 | 102 | 0.25 | none |
| start_step_sign | tt | 0.40 | -0.07 | 0.24 | 110 | 110 | 0.14 | none |
| start_step_sign | ss_0c | 0.76 | -0.08 | 0.53 | 114 | 114 | 0.25 | model_start_level |
| start_step_sign | ss_70c | 0.78 | -0.07 | 0.57 | 113 | 113 | 0.26 | model_start_level |
| start_step_sign | ff_70c | -0.05 | -0.07 | -0.23 | 102 | 102 | 0.25 | none |
