    .slope_factor(1.25),
    .ramp_offset 0.0002,
    .target_slope_factor(1.16)
