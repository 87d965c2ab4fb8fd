# Figures made up for the margins reader's tests. Extraction lowers the gain by one dB more at each
# corner in turn, and improves the phase margin, the supply current and the step error.

[phase_margin_mc]
sigma_deg = 0.5

[schematic.ss_hot]
"loop.dc_gain_db" = 80.0
"loop.phase_margin_deg" = 70.0
"loop.supply_ua" = 200.0
"cmfb.cm_error_mv" = 1.0
"step.step_error_mv" = 0.1
"offset.offset_step_error_mv" = 0.2
"saturation.saturation_margin_mv" = 50.0
"stage_offset.offset_settle_error_mv" = 0.3

[schematic.ff_hot_hv]
"loop.dc_gain_db" = 80.0
"loop.phase_margin_deg" = 70.0
"loop.supply_ua" = 200.0
"cmfb.cm_error_mv" = 1.0
"step.step_error_mv" = 0.1
"offset.offset_step_error_mv" = 0.2
"saturation.saturation_margin_mv" = 50.0
"stage_offset.offset_settle_error_mv" = 0.3

[schematic.ff_cold]
"loop.dc_gain_db" = 80.0
"loop.phase_margin_deg" = 70.0
"loop.supply_ua" = 200.0
"cmfb.cm_error_mv" = 1.0
"step.step_error_mv" = 0.1
"offset.offset_step_error_mv" = 0.2
"saturation.saturation_margin_mv" = 50.0
"stage_offset.offset_settle_error_mv" = 0.3

[schematic.ss_cold]
"loop.dc_gain_db" = 80.0
"loop.phase_margin_deg" = 70.0
"loop.supply_ua" = 200.0
"cmfb.cm_error_mv" = 1.0
"step.step_error_mv" = 0.1
"offset.offset_step_error_mv" = 0.2
"saturation.saturation_margin_mv" = 50.0
"stage_offset.offset_settle_error_mv" = 0.3

[schematic.ff_hot]
"loop.dc_gain_db" = 80.0
"loop.phase_margin_deg" = 70.0
"loop.supply_ua" = 200.0
"cmfb.cm_error_mv" = 1.0
"step.step_error_mv" = 0.1
"offset.offset_step_error_mv" = 0.2
"saturation.saturation_margin_mv" = 50.0
"stage_offset.offset_settle_error_mv" = 0.3

[schematic.tt]
"loop.dc_gain_db" = 80.0
"loop.phase_margin_deg" = 70.0
"loop.supply_ua" = 200.0
"cmfb.cm_error_mv" = 1.0
"step.step_error_mv" = 0.1
"offset.offset_step_error_mv" = 0.2
"saturation.saturation_margin_mv" = 50.0
"stage_offset.offset_settle_error_mv" = 0.3

[extracted.ss_hot]
"loop.dc_gain_db" = 79.0
"loop.phase_margin_deg" = 72.0
"loop.supply_ua" = 190.0
"cmfb.cm_error_mv" = 1.5
"step.step_error_mv" = 0.08
"offset.offset_step_error_mv" = 0.25
"saturation.saturation_margin_mv" = 45.0
"stage_offset.offset_settle_error_mv" = 0.35

[extracted.ff_hot_hv]
"loop.dc_gain_db" = 78.0
"loop.phase_margin_deg" = 72.0
"loop.supply_ua" = 190.0
"cmfb.cm_error_mv" = 1.5
"step.step_error_mv" = 0.08
"offset.offset_step_error_mv" = 0.25
"saturation.saturation_margin_mv" = 45.0
"stage_offset.offset_settle_error_mv" = 0.35

[extracted.ff_cold]
"loop.dc_gain_db" = 77.0
"loop.phase_margin_deg" = 72.0
"loop.supply_ua" = 190.0
"cmfb.cm_error_mv" = 1.5
"step.step_error_mv" = 0.08
"offset.offset_step_error_mv" = 0.25
"saturation.saturation_margin_mv" = 45.0
"stage_offset.offset_settle_error_mv" = 0.35

[extracted.ss_cold]
"loop.dc_gain_db" = 76.0
"loop.phase_margin_deg" = 72.0
"loop.supply_ua" = 190.0
"cmfb.cm_error_mv" = 1.5
"step.step_error_mv" = 0.08
"offset.offset_step_error_mv" = 0.25
"saturation.saturation_margin_mv" = 45.0
"stage_offset.offset_settle_error_mv" = 0.35

[extracted.ff_hot]
"loop.dc_gain_db" = 75.0
"loop.phase_margin_deg" = 72.0
"loop.supply_ua" = 190.0
"cmfb.cm_error_mv" = 1.5
"step.step_error_mv" = 0.08
"offset.offset_step_error_mv" = 0.25
"saturation.saturation_margin_mv" = 45.0
"stage_offset.offset_settle_error_mv" = 0.35

[extracted.tt]
"loop.dc_gain_db" = 74.0
"loop.phase_margin_deg" = 72.0
"loop.supply_ua" = 190.0
"cmfb.cm_error_mv" = 1.5
"step.step_error_mv" = 0.08
"offset.offset_step_error_mv" = 0.25
"saturation.saturation_margin_mv" = 45.0
"stage_offset.offset_settle_error_mv" = 0.35
