# 16 us slots with a 1 MHz sine of 4, 6 and 4 mV on slots 1 to 3, so the errors are 0.5, 0.75 and 0.5 mV

set ripple_options {--raw ripple.raw --frame 16e-6 --reference 0 --window 9.6e-6,14.4e-6}

test ripple_three_slots {
    figures ripple [list {*}$ripple_options --measured 1,2,3] {
        error_mv 0.75 0.0075 error_slot1_mv 0.5 0.005 error_slot2_mv 0.75 0.0075 error_slot3_mv 0.5 0.005
    }
}

test ripple_slot_order {
    set forward [measure ripple [list {*}$ripple_options --measured 1,2,3]]
    set backward [measure ripple [list {*}$ripple_options --measured 3,1,2]]
    if {[dict get $forward output] ne [dict get $backward output] || [dict get $forward code] != 0} {
        return "outputs differ: [dict get $forward output] / [dict get $backward output]"
    }
    return ""
}

test ripple_worst_first {
    figures ripple [list {*}$ripple_options --measured 2,1] {error_mv 0.75 0.0075}
}

test ripple_worst_last {
    figures ripple [list {*}$ripple_options --measured 1,2] {error_mv 0.75 0.0075}
}

test ripple_gain {
    figures ripple [list {*}$ripple_options --measured 1 --gain 4] {error_mv 1.0 0.01}
}

# slots 1 and 3 carry 4 mV in opposite phase, so their difference peaks at 8 mV
test ripple_reference_with_ripple {
    figures ripple {--raw ripple.raw --frame 16e-6 --reference 1 --measured 3 --window 9.6e-6,14.4e-6} {
        error_mv 1.0 0.01 error_slot3_mv 1.0 0.01
    }
}

# refusals

test ripple_slot_beyond_record {
    refusal ripple [list {*}$ripple_options --measured 1,4] {slot 4: .*outside the record}
}

test ripple_window_beyond_slot {
    refusal ripple {--raw ripple.raw --frame 16e-6 --reference 0 --measured 1 --window 9.6e-6,20e-6} {does not lie inside}
}

test ripple_reference_measured {
    refusal ripple [list {*}$ripple_options --measured 0,1] {both the reference and a measured slot}
}

test ripple_no_diff {
    refusal ripple {--raw settle_rise.raw --frame 16e-6 --reference 0 --measured 1 --window 0.1e-6,0.2e-6} {no variable 'diff'}
}

test ripple_no_frame {
    refusal ripple {--raw ripple.raw --reference 0 --measured 1 --window 9.6e-6,14.4e-6} {--frame is required}
}
