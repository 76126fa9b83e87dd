# known ramps of 1 mV per 500 us, checked to 1 uV

test droop_falling {
    figures droop {--raw droop_fall.raw} {droop_mv 1.0 1e-3 droop_signed_mv -1.0 1e-3}
}

test droop_falling_ascii {
    figures droop {--raw droop_fall_ascii.raw} {droop_mv 1.0 1e-3 droop_signed_mv -1.0 1e-3}
}

test droop_rising {
    figures droop {--raw droop_rise.raw} {droop_mv 1.0 1e-3 droop_signed_mv 1.0 1e-3}
}

test droop_shorter_hold {
    figures droop {--raw droop_fall.raw --hold=250e-6} {droop_mv 0.5 1e-3 droop_signed_mv -0.5 1e-3}
}

# the store holds still until 50 us, so a window opened at 45 us would read 0.99 mV
test droop_window_opens_on_a_point {
    figures droop {--raw droop_kink.raw --start 45e-6} {droop_mv 1.0 1e-3 droop_signed_mv -1.0 1e-3}
}

# two stores of -1 and +1.5 mV beside a steep bias vector that must be ignored
test droop_two_stores {
    figures droop {--raw droop_two.raw} {droop_mv 1.5 1e-3 droop_signed_mv 1.5 1e-3}
}

test droop_two_stores_swapped {
    figures droop {--raw droop_two_swapped.raw} {droop_mv 1.5 1e-3 droop_signed_mv 1.5 1e-3}
}

test droop_default_file {
    set ::env(SIGNOFF_DIR) $::cases
    if {[file exists [file join $::cases droop.raw]]} {
        return "a droop.raw in the cases folder would hide this check"
    }
    refusal droop {} {droop\.raw: no such file}
}

# refusals

test droop_no_store_vector {
    refusal droop {--raw droop_nostore.raw} {no store vector}
}

test droop_hold_beyond_record {
    refusal droop {--raw droop_fall.raw --hold 700e-6} {outside the record}
}

test droop_start_beyond_record {
    refusal droop {--raw droop_fall.raw --start 1e-3} {before the hold starts}
}

test droop_unknown_option {
    refusal droop {--raw droop_fall.raw --holdd 1e-4} {unknown option}
}

test droop_bad_number {
    refusal droop {--raw droop_fall.raw --hold 5OOu} {wants a number}
}
