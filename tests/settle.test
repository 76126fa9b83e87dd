# first-order steps, settling to 0.2% in tau ln 500, checked to 1%

test settle_rising {
    figures settle {--raw settle_rise.raw --step 1e-6} {settle_us 1.242922 0.0124 step_v 0.5 1e-6}
}

test settle_falling_ascii {
    figures settle {--raw settle_fall.raw --step 0.5e-6} {settle_us 0.932191 0.0093 step_v -0.6 1e-5}
}

test settle_tolerance {
    figures settle {--raw settle_rise.raw --step 1e-6 --tolerance 0.01} {settle_us 0.921034 0.0092}
}

test settle_early_end {
    figures settle {--raw settle_rise.raw --step 1e-6 --end 4e-6} {settle_us 1.242922 0.0124 step_v 0.5 1e-5}
}

# refusals

test settle_no_step {
    refusal settle {--raw settle_flat.raw --step 1e-6} {too little}
}

test settle_never_in_band {
    refusal settle {--raw settle_rise.raw --step 1e-6 --end 1.4e-6} {still outside}
}

test settle_end_beyond_record {
    refusal settle {--raw settle_rise.raw --step 1e-6 --end 6e-6} {outside the record}
}

test settle_no_out {
    refusal settle {--raw ripple.raw --step 1e-6} {no variable 'out'}
}

test settle_no_step_option {
    refusal settle {--raw settle_rise.raw} {--step is required}
}
