# Shared by the make targets that sweep a bench through signoff sim.

# runs one bench at one corner with --at lists; returns a list of {at figures} pairs
proc sweep_bench {config bench corner arguments out} {
    # signoff sim can exit 1 while a row of the configuration is unmeasured,
    # so the figures lines decide: every run must print one that parses
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out {*}$arguments]
    catch {exec {*}$command 2>@1} output
    set ::sweep_output $output
    set runs {}
    foreach line [split $output \n] {
        if {![regexp "^$bench ${corner}(.*?): (.*)\$" $line -> at values]} {
            continue
        }
        set figures [figure_pairs $values $line]
        set where [dict create]
        foreach item [string trim $at] {
            if {![regexp {^(\w+)=(\S+)$} $item -> name value]} {
                error "unparsed condition '$item' in: $line"
            }
            dict set where $name $value
        }
        lappend runs [list $where $figures]
    }
    if {[llength $runs] == 0} {
        error "no figures from: $command\n$output"
    }
    return $runs
}

# figures of one "name=value, ..." list from signoff sim, as a dict
proc figure_pairs {values line} {
    set figures [dict create]
    foreach pair [split $values ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
            error "unparsed figure '$pair' in: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing"
    }
    return [dict get $figures $name]
}

# the run with the largest S21 at 1.6 GHz, as a trim's CAP step picks it
proc peak_run {runs} {
    set best {}
    foreach run $runs {
        if {$best eq {} || [figure [lindex $run 1] s21_db] > [figure [lindex $best 1] s21_db]} {
            set best $run
        }
    }
    return $best
}

# signoff/gnss_lna.toml with a record script's own command bench, under build/review
proc configuration {name} {
    set channel [open signoff/gnss_lna.toml]
    set text [read $channel]
    close $channel
    append text "\n\[\[bench\]\]\nname = \"$name\"\ncommand = \"tclsh scripts/$name.tcl bench\"\n"
    append text "cell = \[\"gnss_lna\", \"env_detector\"\]\n"
    file mkdir build/review
    set channel [open build/review/$name.toml w]
    puts -nonewline $channel $text
    close $channel
    return build/review/$name.toml
}
