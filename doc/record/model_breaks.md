# Model breaks: run by hand on commit 4414470

The model bench compares the error model with the whole channel converting 8 fC on the
transistors, at the level of the hold node rather than the code. Three rows hold it:
model_start_level (the hold node as the sink starts, within 0.5 LSB), model_fall_level (the hold
node as the comparator falls, within 0.3 LSB) and model_count (the count from the sink's start to
the comparator's fall, within 1 LSB). model_agreement, the code for 8 fC within 3 LSB, stays as
it was.

Each break below is a patch in doc/record/model_breaks/ that changes model/achrun_model.py only.
It was applied to a copy of commit 4414470 with its build, and the model bench was run there with
`signoff sim signoff/achrun.toml model --corner CORNER --samples 0` (blocks from the extracted
core and the schematics, whole channel on the extracted core with the logic co-simulated). The
first four lines are the same commit without a patch. Errors are the model less the transistors,
in run-down steps of the corner.

| patch | corner | start error (LSB) | fall error (LSB) | count error (LSB) | model code | transistor code | model INL (LSB) | rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | tt | -0.33 | -0.07 | -0.66 | 115 | 116 | 0.21 | none |
| none | ss_0c | -0.13 | -0.08 | -0.51 | 119 | 119 | 0.31 | none |
| none | ss_70c | -0.26 | -0.07 | -0.66 | 117 | 118 | 0.31 | none |
| none | ff_70c | -0.28 | -0.07 | -0.67 | 107 | 107 | 0.32 | none |
| curvature_times_five.patch | tt | 0.52 | -0.07 | 0.19 | 116 | 116 | 1.06 | model_start_level |
| curvature_times_five.patch | ss_0c | 1.11 | -0.08 | 0.73 | 120 | 119 | 1.55 | model_start_level |
| curvature_times_five.patch | ss_70c | 0.98 | -0.07 | 0.58 | 119 | 118 | 1.56 | model_start_level |
| curvature_times_five.patch | ff_70c | 1.01 | -0.07 | 0.62 | 108 | 107 | 1.61 | model_start_level |
| no_comparator_delay.patch | tt | -0.33 | 2.14 | -2.87 | 113 | 116 | 0.21 | model_fall_level, model_count |
| no_comparator_delay.patch | ss_0c | -0.13 | 2.41 | -2.99 | 116 | 119 | 0.31 | model_fall_level, model_count |
| no_comparator_delay.patch | ss_70c | -0.26 | 2.38 | -3.12 | 115 | 118 | 0.31 | model_fall_level, model_count |
| no_comparator_delay.patch | ff_70c | -0.28 | 1.96 | -2.70 | 105 | 107 | 0.32 | model_fall_level, model_count |
| offset_sign.patch | tt | -0.33 | 0.37 | -1.11 | 114 | 116 | 0.21 | model_fall_level, model_count |
| offset_sign.patch | ss_0c | -0.13 | 0.77 | -1.35 | 118 | 119 | 0.31 | model_fall_level, model_count |
| offset_sign.patch | ss_70c | -0.26 | 0.86 | -1.60 | 116 | 118 | 0.31 | model_fall_level, model_count |
| offset_sign.patch | ff_70c | -0.28 | -0.03 | -0.71 | 107 | 107 | 0.32 | none |
| start_step_sign.patch | tt | 0.50 | -0.07 | 0.17 | 116 | 116 | 0.21 | model_start_level |
| start_step_sign.patch | ss_0c | 0.87 | -0.08 | 0.49 | 120 | 119 | 0.31 | model_start_level |
| start_step_sign.patch | ss_70c | 0.89 | -0.07 | 0.50 | 119 | 118 | 0.31 | model_start_level |
| start_step_sign.patch | ff_70c | 0.05 | -0.07 | -0.34 | 107 | 107 | 0.32 | none |

Every break misses at least one row at three corners or more, and model_agreement misses none of
them. The curvature and the delay breaks miss at all four corners. The offset and start-step
breaks pass at ff_70c, where the offset is 0.05 mV and the step 0.45 mV, so their wrong signs move
the model by 0.04 and 0.33 LSB. That is within the model's own error there, since the start step
is measured with the run-down starting above the 16 fC level and it changes with the level: at tt
the channel's step at the 8 fC level is +0.16 mV against the model's -1.03 mV. The start-step
break at tt misses model_start_level by 0.003 LSB only, and the curvature break at tt by 0.02 LSB.

The model bench took 212.1 s of CPU at tt before these rows (commit e355cc5) and 214.6 s after,
the two run side by side.
