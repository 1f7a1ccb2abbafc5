# Running ngspice decks for the tests and the tool's own checks

namespace eval lamhold::spice {
    # the corners of the specification, then the ends at which the
    # levels are checked
    variable corners {
        tt        {section tt vdd 3.3 temp 27}
        ss_hot    {section ss vdd 3.0 temp 125 passives high}
        ff_cold   {section ff vdd 3.6 temp -40 passives low}
        ss_cold_3v0 {section ss vdd 3.0 temp -40}
        ff_cold_3v0 {section ff vdd 3.0 temp -40}
        ff_hot_3v0  {section ff vdd 3.0 temp 125}
    }

    # ngspice runs made by this process
    variable count 0
}

proc lamhold::spice::pdk {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set root [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file exists [file join $root sky130.lib.spice]]} {
        error "$root/sky130.lib.spice: no such file"
    }
    return $root
}

# Model cards, temperature and supply for a corner of the specification.
# With a seed, the kit's mismatch section of the corner's process is read
# instead and the seed is fixed, so each device draws its own offsets and a
# run repeats exactly.
proc lamhold::spice::header {corner {seed {}}} {
    variable corners
    if {$corner eq ""} {
        error "no corner given"
    }
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
        error "corner $corner: seed: expected a whole number of 1 or more, got '$seed'"
    }
    set root [pdk]
    set entry [dict get $corners $corner]
    set name [dict get $entry section]
    set level [expr {[dict exists $entry passives] ? [dict get $entry passives] : ""}]
    if {$seed ne ""} {
        # written out, because .lib makes ngspice read the whole library,
        # which costs about 3 s a run
        set name ${name}_mm
        if {[catch {section $root/sky130.lib.spice $name} cards]} {
            if {![string match "*: no section $name" $cards]} {
                error $cards
            }
            error "corner $corner: the kit has no mismatch section $name"
        }
    } elseif {$level ne ""} {
        # the kit pairs its passive corners with typical devices only,
        # so the section is written out with the passive files swapped
        set cards [section $root/sky130.lib.spice $name]
    } else {
        set cards [list ".lib $root/sky130.lib.spice $name"]
    }
    set lines {}
    foreach line $cards {
        if {$level ne ""} {
            set line [string map [list res_nom res_$level cap_nom cap_$level \
                res_typical__cap_typical res_${level}__cap_$level] $line]
        }
        lappend lines $line
    }
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".include $root/rescap/sky130_fd_pr__model__res.model.spice"
    lappend lines ".temp [dict get $entry temp]" ".param vdd=[dict get $entry vdd]"
    return [join $lines \n]
}

# The cards of one section of a library file, with its .lib calls written out.
proc lamhold::spice::section {file name} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp "(?w)^\\.lib $name\[ \t\]*\n(.*?)^\\.endl $name\[ \t\]*$" $text -> body]} {
        error "$file: no section $name"
    }
    set lines {}
    set folder [file dirname $file]
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .lib {
                lappend lines {*}[section [file join $folder [string trim [lindex $words 1] {"'}]] [lindex $words 2]]
            }
            .include {
                lappend lines ".include [file join $folder [string trim [lindex $words 1] {"'}]]"
            }
            .* {
                lappend lines $line
            }
        }
    }
    return $lines
}

# A bench deck with the models and the netlist put in after its title line,
# with the kit's mismatch drawn from the seed if one is given.
proc lamhold::spice::deck {bench netlist corner {seed {}}} {
    return [assemble $bench [list [header $corner $seed] ".include [file normalize $netlist]"]]
}

# The text of a bench deck with the given lines put in after its title line.
proc lamhold::spice::assemble {bench lines} {
    if {![file readable $bench]} {
        error "$bench: cannot be read"
    }
    set channel [open $bench]
    set text [read $channel]
    close $channel
    set rest [split $text \n]
    set title [lindex $rest 0]
    if {![string match "\\**" $title]} {
        error "$bench: the first line must be a title line"
    }
    return [join [list $title {*}$lines {*}[lrange $rest 1 end]] \n]
}

# The text of a deck with the value of each name on its .param lines
# replaced; a name that no .param line sets fails, naming the file.
proc lamhold::spice::substitute {text file values} {
    foreach {name value} $values {
        if {[regsub -line "^(\\.param\\s.*\\m$name=)\\S+" $text "\\1$value" text] != 1} {
            error "$file: no $name= on a .param line"
        }
    }
    return $text
}

# Writes a deck and its .spiceinit into a fresh folder.
proc lamhold::spice::prepare {text folder} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
}

# What a finished run printed as name = value, or an error naming its log.
proc lamhold::spice::collect {folder output failed} {
    if {$failed} {
        error "$folder/deck.sp: ngspice failed, see $folder/run.log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|is not available or has zero length} $line]} {
            error "$folder/deck.sp: $line"
        }
    }
    return [figures $output "$folder/run.log"]
}

# Runs a deck in its own folder and returns what it printed as name = value.
# Measures named in may_fail may fail without failing the run, for a deck
# whose measure failing is itself a result.
proc lamhold::spice::run {text folder {may_fail {}}} {
    variable count
    prepare $text $folder
    incr count
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel

    set kept {}
    foreach line [split $output \n] {
        if {([regexp {^\s*Error: measure\s+(\S+)} $line -> name]
                || [regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!\s*$} $line -> name]) && $name in $may_fail} {
            continue
        }
        lappend kept $line
    }
    return [collect $folder [join $kept \n] $failed]
}

# How many runs go side by side: LAMHOLD_JOBS, or one per processor that
# this process may use, which under taskset is fewer than those online.
proc lamhold::spice::workers {} {
    global env
    if {[info exists env(LAMHOLD_JOBS)]} {
        set count $env(LAMHOLD_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "LAMHOLD_JOBS: expected a whole number of 1 or more, got '$count'"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Starts decks side by side, each {text folder} in its own folder, and
# returns the handle that `wait` takes.
proc lamhold::spice::start {jobs} {
    variable count
    set running {}
    foreach job $jobs {
        lassign $job text folder
        prepare $text $folder
        set command "cd [list [file normalize $folder]] && exec ngspice -b deck.sp > run.log 2>&1"
        lappend running [list $folder [open |[list sh -c $command] r]]
        incr count
    }
    return $running
}

# Waits for every run of a handle. Returns one {ok figures} or
# {error message} per deck, in the order started.
proc lamhold::spice::wait {running} {
    set results {}
    foreach entry $running {
        lassign $entry folder pipe
        set failed [catch {close $pipe}]
        if {[catch {
            set channel [open [file join $folder run.log]]
            set output [read $channel]
            close $channel
            collect $folder $output $failed
        } figures]} {
            lappend results [list error $figures]
        } else {
            lappend results [list ok $figures]
        }
    }
    return $results
}

# Runs decks side by side, at most `workers` at once, as `wait` returns them.
proc lamhold::spice::batch {jobs {workers {}}} {
    if {$workers eq {}} {
        set workers [workers]
    }
    set results {}
    for {set first 0} {$first < [llength $jobs]} {incr first $workers} {
        set chunk [lrange $jobs $first [expr {$first + $workers - 1}]]
        lappend results {*}[wait [start $chunk]]
    }
    return $results
}

# Runs a bench once for each seed with the kit's mismatch, side by side, each
# in a folder of its own under the one given. Returns the figures of each run
# in the order of the seeds, or fails with the first run that failed.
proc lamhold::spice::samples {bench netlist corner seeds folder} {
    if {[llength $seeds] == 0} {
        error "$bench: no seeds given at $corner"
    }
    set jobs {}
    foreach seed $seeds {
        lappend jobs [list [deck $bench $netlist $corner $seed] [file join $folder seed$seed]]
    }
    set found {}
    foreach result [batch $jobs] {
        lassign $result status figures
        if {$status ne "ok"} {
            error $figures
        }
        lappend found $figures
    }
    return $found
}

# Mean and sigma of mismatch samples, and the mean less and plus 3 sigma.
# Sigma is that of a sample, over n - 1. No samples, a single one, or one that
# is not a number fails naming the source.
proc lamhold::spice::spread {values source} {
    set count [llength $values]
    if {$count == 0} {
        error "$source: no samples"
    }
    if {$count == 1} {
        error "$source: one sample, which gives no sigma"
    }
    set index 0
    foreach value $values {
        incr index
        if {![regexp {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$} $value]} {
            error "$source: sample $index: '$value' is not a number"
        }
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
        low [expr {$mean - 3 * $sigma}] high [expr {$mean + 3 * $sigma}]]
}

# Every "name = number" line of ngspice's output.
proc lamhold::spice::figures {output source} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string is alpha [string index [string trimleft $value +-] 0]]} {
                error "$source: $name = $value is not a number"
            }
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# One figure of a run, or an error naming the run's log.
proc lamhold::spice::figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "$source: no figure $name in the run"
    }
    return [dict get $figures $name]
}
