# Simulation pool: ngspice workers, run folders and the result cache
package provide kopje::pool 0.1
package require Tcl 8.6
package require kopje::spiceout

namespace eval kopje::pool {
    namespace export init submit wait result run key includes running busy root

    # Written into every run folder and hashed into every key. num_threads
    # is set here as well as in the deck, because ngspice accepts it here.
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    variable compatibility "Compatibility modes selected: hs a"

    variable settings {}
    variable jobs [dict create]
    variable queue {}
    variable active 0
    variable serial 0
    variable tick 0
    variable versions [dict create]
    variable scans [dict create]
    variable hashes [dict create]
}

# setup
proc kopje::pool::init {args} {
    variable settings
    variable active
    variable queue
    if {$active > 0 || [llength $queue] > 0} {
        error "pool: init while [expr {$active + [llength $queue]}] runs are still queued or running"
    }
    if {[llength $args] % 2} {
        error "pool: init takes option value pairs, not \"$args\""
    }
    set options [dict create root build workers 2 ngspice ngspice progress 1]
    foreach {name value} $args {
        switch -- $name {
            -root {
                dict set options root $value
            }
            -workers {
                if {![string is integer -strict $value] || $value < 1} {
                    error "pool: -workers must be a whole number of at least 1, not \"$value\""
                }
                dict set options workers $value
            }
            -ngspice {
                dict set options ngspice $value
            }
            -progress {
                if {![string is boolean -strict $value]} {
                    error "pool: -progress must be 0 or 1, not \"$value\""
                }
                dict set options progress [expr {$value ? 1 : 0}]
            }
            default {
                error "pool: unknown option \"$name\" (known: -root -workers -ngspice -progress)"
            }
        }
    }

    set name [dict get $options ngspice]
    set found [lindex [auto_execok $name] 0]
    if {$found eq "" || ![file isfile $found]} {
        error "ngspice not found: $name"
    }
    dict set options program [file normalize $found]

    # Run ngspice under stdbuf. Its stdout is block-buffered into a file
    # while the stepping notes go unbuffered to stderr, so without it the
    # notes land in the log away from the analysis they belong to.
    set stdbuf [lindex [auto_execok stdbuf] 0]
    if {$stdbuf eq ""} {
        error "stdbuf not found: the pool needs it (coreutils) to keep the ngspice log in order"
    }
    dict set options stdbuf $stdbuf

    set root [file normalize [dict get $options root]]
    dict set options root $root
    file mkdir [file join $root runs failed] [file join $root cache]
    set settings $options
    version
    return
}

proc kopje::pool::setting {name} {
    variable settings
    if {$settings eq ""} {
        init
    }
    return [dict get $settings $name]
}

# the output of ngspice -v, once per program
proc kopje::pool::version {} {
    variable versions
    set program [setting program]
    if {![dict exists $versions $program]} {
        if {[catch {exec $program -v </dev/null 2>@1} text]} {
            error "ngspice -v failed for $program: $text"
        }
        if {![string match *ngspice* $text]} {
            error "$program -v does not print an ngspice version: $text"
        }
        dict set versions $program $text
    }
    return [dict get $versions $program]
}

# The suffix goes into the decimal exponent before conversion, so 25n
# reads as the double nearest 25e-9 and not as 25 * 1e-9.
proc kopje::pool::spice_number {text} {
    set exponents {t 12 g 9 meg 6 k 3 mil -6 m -3 u -6 n -9 p -12 f -15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([-+]?[0-9]+))?(t|g|meg|k|mil|m|u|n|p|f)?$} \
            $text -> digits exponent suffix]} {
        error "\"$text\" is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$suffix ne ""} {
        set exponent [expr {[scan $exponent %d] + [dict get $exponents $suffix]}]
    }
    set value [expr {double("${digits}e$exponent")}]
    if {$suffix eq "mil"} {
        set value [expr {$value * 25.4}]
    }
    return $value
}

# deck lines with continuations joined, each with its first line number
proc kopje::pool::deck_lines {text} {
    set lines {}
    set number 0
    foreach raw [split [string map {"\r" ""} $text] \n] {
        incr number
        if {[string match {+*} [string trimleft $raw]] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range [string trimleft $raw] 1 end]"
        } else {
            lappend lines [list $number $raw]
        }
    }
    return $lines
}

# table declarations, by name
proc kopje::pool::tables {text} {
    set tables [dict create]
    foreach entry [deck_lines $text] {
        lassign $entry number line
        if {![regexp -nocase {^\s*\*\s*table\M(.*)$} $line -> rest]} continue
        set fields [regexp -all -inline {\S+} $rest]
        set where "deck line $number"
        lassign $fields name kind
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
            error "$where: table name \"$name\" must be a plain file name"
        }
        if {[dict exists $tables $name]} {
            error "$where: table $name is declared twice"
        }
        switch -- $kind {
            dc - ac { set wanted {start stop points} }
            tran    { set wanted {stop} }
            default { error "$where: table $name has kind \"$kind\", not dc, ac or tran" }
        }
        set declaration [dict create kind $kind line $number]
        foreach pair [lrange $fields 2 end] {
            if {![regexp {^([a-z]+)=(.+)$} $pair -> key value] || $key ni $wanted} {
                error "$where: \"$pair\" is not one of [join $wanted =,]= for a $kind table"
            }
            if {[dict exists $declaration $key]} {
                error "$where: $key is given twice"
            }
            if {$key eq "points"} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$where: points must be a whole number of at least 1, not \"$value\""
                }
                dict set declaration points $value
            } elseif {[catch {spice_number $value} number_value]} {
                error "$where: $key: $number_value"
            } else {
                dict set declaration $key $number_value
            }
        }
        foreach key $wanted {
            if {![dict exists $declaration $key]} {
                error "$where: table $name lacks $key="
            }
        }
        dict set tables $name $declaration
    }
    if {[dict size $tables] == 0} {
        error "the deck declares no table (* table NAME dc|tran ...)"
    }
    return $tables
}

# deck text checks
proc kopje::pool::check_text {text tables} {
    set lines [deck_lines $text]
    if {[string match .* [string trimleft [lindex $lines 0 1]]]} {
        error "deck line 1 is a card, but ngspice reads the first line as the title"
    }

    # written tables
    set written [dict create]
    foreach entry $lines {
        lassign $entry number line
        if {![regexp -nocase {^\s*wrdata\s+(\S+)} $line -> file]} continue
        if {![regexp {^(.+)\.txt$} $file -> name] || ![dict exists $tables $name]} {
            error "deck line $number: wrdata writes $file, which no \"* table\" line declares"
        }
        if {[dict exists $written $name]} {
            error "deck line $number: table $name is written twice (deck line [dict get $written $name])"
        }
        dict set written $name $number
    }
    foreach name [dict keys $tables] {
        if {![dict exists $written $name]} {
            error "table $name is declared on deck line [dict get $tables $name line] but no wrdata line writes $name.txt"
        }
    }

    # threads
    foreach entry $lines {
        lassign $entry number line
        if {[string match {\**} [string trimleft $line]]} continue
        foreach {- value} [regexp -all -inline -nocase {\mnum_threads\s*=\s*([^\s;]+)} $line] {
            if {$value ne "1"} {
                error "deck line $number: num_threads=$value, but every run is single-threaded"
            }
        }
    }
    return [temperature_cards $text]
}

# Count temperature cards. ngspice 45 keeps the last of several .temp
# lines without a word, so a count other than one must stop the deck.
proc kopje::pool::temperature_cards {text} {
    set text [regsub -all {\n[ \t]*\+} [string map {"\r" ""} $text] " "]
    set count 0
    foreach {- values} [regexp -all -inline -line {(?i)^[ \t]*\.temp\M[ \t]*=?(.*)$} $text] {
        incr count [expr {max(1, [llength [regexp -all -inline {[^\s,]+} $values]])}]
    }
    foreach line [regexp -all -inline -line {(?i)^[ \t]*\.?options?\M.*$} $text] {
        incr count [regexp -all -nocase {\mtemp\s*=} $line]
    }
    incr count [regexp -all -line {(?i)^[ \t]*set[ \t]+temp\M} $text]
    return $count
}

# include references
proc kopje::pool::references {text} {
    set pattern {(?i)^[ \t]*\.(include|inc|lib)[ \t]+("[^"\n]*"|'[^'\n]*'|[^ \t\n]+)(?:[ \t]+([^ \t\n]+))?}
    set found {}
    foreach {whole card path section} [regexp -all -inline -indices -line $pattern $text] {
        set card [string tolower [string range $text {*}$card]]
        set section [expr {[lindex $section 0] < 0 ? "" : [string range $text {*}$section]}]
        # a .lib line with one word opens a section and names no file
        if {$card eq "lib" && $section eq ""} continue
        if {$card ne "lib"} {
            set section ""
        }
        set name [string range $text {*}$path]
        set start [lindex $path 0]
        set end [lindex $path 1]
        if {[string index $name 0] in {\" '}} {
            set name [string range $name 1 end-1]
            incr start
            incr end -1
        }
        set line [expr {[regexp -all \n [string range $text 0 [lindex $whole 0]]] + 1}]
        lappend found [dict create path $name section $section start $start end $end line $line]
    }
    return $found
}

# include file scan, kept per size and mtime
proc kopje::pool::include_file {path} {
    variable scans
    file stat $path stat
    set stamp [list $stat(size) $stat(mtime)]
    if {[dict exists $scans $path] && [dict get $scans $path stamp] eq $stamp} {
        return [dict get $scans $path]
    }
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    set sections [lsort -unique [string tolower [lmap {- name} \
        [regexp -all -inline -line {(?i)^[ \t]*\.lib[ \t]+([^ \t\n]+)[ \t]*$} $text] {set name}]]]
    set entry [dict create stamp $stamp references [references $text] sections $sections \
        temperatures [temperature_cards $text]]
    dict set scans $path $entry
    return $entry
}

# Every file the deck reaches through .include, .inc and .lib, in the
# order of first reference. A .lib reference pulls in only its section
# in ngspice, but we follow every reference in the whole file, so the
# set is larger than what ngspice reads and a change anywhere in it
# changes the key.
proc kopje::pool::walk {text} {
    set order {}
    set seen [dict create]
    set resolved {}
    foreach reference [references $text] {
        lappend resolved [resolve $reference "" "deck"]
    }
    set stack [lreverse $resolved]
    while {[llength $stack]} {
        set path [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {[dict exists $seen $path]} continue
        dict set seen $path 1
        lappend order $path
        set children {}
        foreach reference [dict get [include_file $path] references] {
            lappend children [resolve $reference [file dirname $path] $path]
        }
        lappend stack {*}[lreverse $children]
    }
    return [list $order $resolved]
}

proc kopje::pool::resolve {reference folder source} {
    set path [dict get $reference path]
    set where "$source line [dict get $reference line]"
    if {[file pathtype $path] ne "absolute"} {
        if {$folder eq ""} {
            error "$where: include path $path is relative, but ngspice would read it from the run folder"
        }
        set path [file join $folder $path]
    }
    set path [file normalize $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "missing include file: $path ($where)"
    }
    set section [dict get $reference section]
    if {$section ne "" && [string tolower $section] ni [dict get [include_file $path] sections]} {
        error "$where: section $section not found in $path"
    }
    return $path
}

# content hashes, batched through sha256sum
proc kopje::pool::file_hashes {paths} {
    variable hashes
    set missing {}
    foreach path $paths {
        file stat $path stat
        set stamp [list $stat(size) $stat(mtime)]
        if {![dict exists $hashes $path] || [dict get $hashes $path stamp] ne $stamp} {
            lappend missing $path $stamp
        }
    }
    set batch {}
    foreach {path stamp} $missing {
        lappend batch $path $stamp
        if {[llength $batch] >= 400} {
            hash_batch $batch
            set batch {}
        }
    }
    if {[llength $batch]} {
        hash_batch $batch
    }
    return [lmap path $paths {dict get $hashes $path hash}]
}

proc kopje::pool::hash_batch {batch} {
    variable hashes
    set paths [dict keys $batch]
    if {[catch {exec sha256sum -- {*}$paths} output]} {
        error "sha256sum failed: $output"
    }
    set lines [split [string trim $output] \n]
    if {[llength $lines] != [llength $paths]} {
        error "sha256sum gave [llength $lines] lines for [llength $paths] files"
    }
    foreach path $paths line $lines {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> hash]} {
            error "sha256sum line not understood: $line"
        }
        dict set hashes $path [dict create stamp [dict get $batch $path] hash $hash]
    }
}

proc kopje::pool::text_hash {text} {
    if {[catch {exec sha256sum << $text} output]} {
        error "sha256sum failed: $output"
    }
    if {![regexp {^([0-9a-f]{64}) } $output -> hash]} {
        error "sha256sum output not understood: $output"
    }
    return $hash
}

# key and include tree
proc kopje::pool::digest {text} {
    variable spiceinit
    lassign [walk $text] files resolved
    set hashes [file_hashes $files]
    set hash_of [dict create]
    foreach path $files hash $hashes {
        dict set hash_of $path $hash
    }

    # paths out, hashes in
    set anonymous $text
    foreach reference [lreverse [references $text]] path [lreverse $resolved] {
        set anonymous [string replace $anonymous [dict get $reference start] [dict get $reference end] \
            [dict get $hash_of $path]]
    }

    set temperatures 0
    foreach path $files {
        incr temperatures [dict get [include_file $path] temperatures]
    }
    set material "kopje pool key 1\ndeck\n$anonymous\nfiles\n[join $hashes \n]\nspiceinit\n$spiceinit\nngspice\n[version]\n"
    return [dict create key [text_hash $material] files $files temperatures $temperatures]
}

proc kopje::pool::key {text} {
    return [dict get [digest $text] key]
}

proc kopje::pool::includes {text} {
    return [dict get [digest $text] files]
}

# fresh folder, never reused
proc kopje::pool::fresh_folder {parent label} {
    set stem [string range [regsub -all {[^A-Za-z0-9_.-]} $label _] 0 39]
    set count 0
    while 1 {
        set name "$stem-[pid]-[incr count]"
        set folder [file join $parent $name]
        set retired [file join [setting root] runs failed $name]
        if {![file exists $folder] && ![file exists $retired]} {
            file mkdir $folder
            return $folder
        }
    }
}

proc kopje::pool::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc kopje::pool::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# submission
proc kopje::pool::submit {text args} {
    variable jobs
    variable queue
    variable serial
    setting root
    if {[llength $args] % 2} {
        error "pool: submit takes -temp CELSIUS ?-label TEXT?, not \"$args\""
    }
    set id [incr serial]
    set label deck$id
    set temp ""
    foreach {name value} $args {
        switch -- $name {
            -temp   { set temp $value }
            -label  { set label $value }
            default { error "pool: unknown option \"$name\" (known: -temp -label)" }
        }
    }
    if {![string is double -strict $temp]} {
        error "pool: submit needs -temp CELSIUS as a number, not \"$temp\""
    }

    set job [dict create id $id label $label temp $temp text $text status queued message "" \
        key "" entry "" tables {} methods {} cached 0 log "" seconds 0 folder ""]
    dict set jobs $id $job

    if {[catch {
        set tables [tables $text]
        set cards [check_text $text $tables]
        set digest [digest $text]
        incr cards [dict get $digest temperatures]
        if {$cards != 1} {
            error "the deck and its include files hold $cards temperature cards, not exactly one"
        }
    } reason]} {
        reject $id $reason
        return $id
    }
    dict set jobs $id key [dict get $digest key]
    dict set jobs $id declared $tables

    # cache
    set entry [file join [setting root] cache [dict get $digest key]]
    if {[file isdirectory $entry]} {
        if {[catch {from_cache $id $entry} reason]} {
            reject $id $reason
        }
        return $id
    }

    lappend queue $id
    dispatch
    return $id
}

proc kopje::pool::from_cache {id entry} {
    variable jobs
    set stored [read_file [file join $entry result.tcl]]
    if {[catch {dict size $stored}] || ![dict exists $stored temp] || ![dict exists $stored methods]} {
        error "cache entry $entry has a damaged result.tcl"
    }
    set temp [dict get $jobs $id temp]
    if {abs([dict get $stored temp] - $temp) > 1e-6} {
        error "the cache entry $entry was made at [dict get $stored temp] C, not at $temp C"
    }
    set paths [dict create]
    foreach name [dict keys [dict get $jobs $id declared]] {
        set path [file join $entry $name.txt]
        if {![file isfile $path]} {
            error "cache entry $entry lacks $name.txt"
        }
        dict set paths $name $path
    }
    dict set jobs $id status ok
    dict set jobs $id entry $entry
    dict set jobs $id tables $paths
    dict set jobs $id methods [dict get $stored methods]
    dict set jobs $id cached 1
    dict set jobs $id log [file join $entry run.log]
    progress $id
}

# deck refused before its run
proc kopje::pool::reject {id reason} {
    variable jobs
    set label [dict get $jobs $id label]
    set folder [fresh_folder [file join [setting root] runs failed] $label]
    set deck [file join $folder deck.sp]
    write_file $deck [dict get $jobs $id text]
    dict set jobs $id status error
    dict set jobs $id folder $folder
    dict set jobs $id message "$label: $reason (deck $deck)"
    progress $id
}

# workers
proc kopje::pool::dispatch {} {
    variable jobs
    variable queue
    variable active
    while {$active < [setting workers] && [llength $queue]} {
        set queue [lassign $queue id]
        incr active
        if {[catch {start $id} reason]} {
            incr active -1
            if {[dict get $jobs $id folder] ne ""} {
                failed $id "ngspice could not be started: $reason"
            } else {
                reject $id $reason
            }
        }
    }
    notify
}

proc kopje::pool::start {id} {
    variable jobs
    variable spiceinit
    set folder [fresh_folder [file join [setting root] runs] [dict get $jobs $id label]]
    dict set jobs $id folder $folder
    write_file [file join $folder deck.sp] [dict get $jobs $id text]
    write_file [file join $folder .spiceinit] $spiceinit

    # Hand the pipe to ngspice as fd 3, so its end of file tells us that
    # ngspice itself has exited, while stdout and stderr go to the log.
    set script {cd "$1" || exit 97
exec "$2" -oL -eL "$3" -b deck.sp 3>&1 >run.log 2>&1 </dev/null}
    set channel [open |[list sh -c $script kopje-pool $folder [setting stdbuf] [setting program] 2>@stderr] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list kopje::pool::finished $id $channel]
    dict set jobs $id status running
    dict set jobs $id pid [lindex [pid $channel] 0]
    dict set jobs $id started [clock milliseconds]
}

proc kopje::pool::finished {id channel} {
    variable jobs
    variable active
    read $channel
    if {![eof $channel]} return
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set exit ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set exit "ngspice exited with status [lindex $code 2]" }
            CHILDKILLED { set exit "ngspice was killed by [lindex $code 2]" }
            default     { set exit "ngspice failed: $message" }
        }
    }
    incr active -1
    dict set jobs $id seconds [expr {([clock milliseconds] - [dict get $jobs $id started]) / 1000.0}]

    if {[catch {judge $id $exit} reason]} {
        failed $id $reason
    } elseif {[catch {commit $id} reason]} {
        failed $id "the cache entry could not be written: $reason"
    }
    dispatch
}

proc kopje::pool::notify {} {
    variable tick
    incr tick
}

# outcome of a run
proc kopje::pool::judge {id exit} {
    variable jobs
    variable compatibility
    set folder [dict get $jobs $id folder]
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        error "no convergence: ngspice wrote no log ($exit)"
    }
    set text [read_file $log]

    if {[regexp {status 12[67]$} $exit]} {
        error "ngspice could not be started: $exit ([string trim [lindex [split $text \n] 0]])"
    }
    if {![regexp -line "$compatibility\[ \t\]*$" $text]} {
        error "the log lacks \"Note: $compatibility\", so ngspice did not run in HSPICE compatibility mode"
    }

    set failure [failure_line $text]
    if {$exit ne ""} {
        error "no convergence: $exit[expr {$failure eq "" ? "" : " ($failure)"}]"
    }
    if {$failure ne ""} {
        error "no convergence: $failure"
    }

    # analyses and temperature
    set declared [dict get $jobs $id declared]
    set temp [dict get $jobs $id temp]
    set analyses [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $analyses] == 0} {
        error "the log reports no analysis"
    }
    foreach {- reported} $analyses {
        if {![string is double -strict $reported]} {
            error "the log reports an analysis at TEMP = $reported, which is not a number"
        }
        if {abs($reported - $temp) > 1e-6} {
            error "wrong temperature: the log reports an analysis at TEMP = $reported, the deck was submitted for $temp"
        }
    }
    set count [expr {[llength $analyses] / 2}]
    if {$count > [dict size $declared]} {
        error "more than one table: the log reports $count analyses for [dict size $declared] declared tables"
    }
    dict set jobs $id methods [methods $text]

    # tables
    set paths [dict create]
    dict for {name declaration} $declared {
        set path [file join $folder $name.txt]
        if {![file isfile $path]} {
            error "no convergence: the declared table $name.txt is missing"
        }
        check_table $name [kopje::spiceout::read_table $path] $declaration
        dict set paths $name $path
    }
    dict set jobs $id tables $paths
}

# first line where an analysis gave up
proc kopje::pool::failure_line {text} {
    set patterns {
        {simulation(s) aborted}
        {Timestep too small}
        {iteration limit reached}
        {Transient op failed}
        {The operating point could not be simulated successfully}
    }
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[string first $pattern $line] >= 0} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Which method found the operating points of each analysis, in log
# order: direct, gmin, source or tranop. A DC sweep solves one operating
# point a step, so it is given the hardest method any step needed.
proc kopje::pool::methods {text} {
    set rank {direct 0 gmin 1 source 2 tranop 3}
    set result {}
    set current ""
    set pending ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set event ""
        if {[string first "Doing analysis at TEMP" $line] >= 0} {
            set event analysis
        } elseif {[regexp -nocase {Starting (dynamic|true|spice3) gmin stepping} $line]} {
            set event gmin
        } elseif {[string match -nocase "*gmin stepping completed*" $line]} {
            set event gmin-done
        } elseif {[string match -nocase "*gmin stepping failed*" $line]} {
            set event gmin-failed
        } elseif {[string first "Starting source stepping" $line] >= 0} {
            set event source
        } elseif {[string match -nocase "*source stepping completed*" $line]} {
            set event source-done
        } elseif {[string match -nocase "*source stepping failed*" $line]} {
            set event source-failed
        } elseif {[string first "Transient op started" $line] >= 0} {
            set event tranop
        } elseif {[string first "Transient op finished successfully" $line] >= 0} {
            set event tranop-done
        } elseif {[string first "Transient op failed" $line] >= 0} {
            set event tranop-failed
        }
        if {$event eq ""} continue

        # A method that starts while another is open: spice3 source
        # stepping (srcsteps > 1) prints no completion note, so an open
        # source stepping counts as converged. Any other open method
        # means the log is not understood.
        if {$event in {analysis gmin source tranop} && $pending ne ""} {
            if {$pending ne "source"} {
                error "log line $number: $pending stepping has no outcome before \"[string trim $line]\""
            }
            set current [expr {[dict get $rank source] > [dict get $rank $current] ? "source" : $current}]
            set pending ""
        }
        if {$event eq "analysis"} {
            if {$current ne ""} {
                lappend result $current
            }
            set current direct
            continue
        }
        if {$current eq ""} {
            error "log line $number: \"[string trim $line]\" comes before any analysis"
        }
        switch -glob -- $event {
            *-done {
                set method [lindex [split $event -] 0]
                if {$pending ne $method} {
                    error "log line $number: \"[string trim $line]\" without its start"
                }
                if {[dict get $rank $method] > [dict get $rank $current]} {
                    set current $method
                }
                set pending ""
            }
            *-failed {
                set method [lindex [split $event -] 0]
                if {$pending ne $method} {
                    error "log line $number: \"[string trim $line]\" without its start"
                }
                set pending ""
            }
            default {
                set pending $event
            }
        }
    }
    if {$pending ne ""} {
        if {$pending ne "source"} {
            error "the log ends while $pending stepping has no outcome"
        }
        set current [expr {[dict get $rank source] > [dict get $rank $current] ? "source" : $current}]
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

# A table against its declaration. The DC tolerance is 1e-9 of the stop
# value plus 1e-9 of the step, because ngspice adds the step up and a
# sweep down to 0 V ends near 1e-16 V.
proc kopje::pool::check_table {name table declaration} {
    set scale [lindex [dict get $table columns] 0]
    set kind [dict get $declaration kind]
    if {($kind eq "dc" && ![string match -nocase *-sweep $scale])
            || ($kind eq "ac" && ![string equal -nocase frequency $scale])
            || ($kind eq "tran" && ![string equal -nocase time $scale])} {
        error "$name.txt has the scale column $scale, which does not belong to a $kind analysis"
    }
    set sweep [kopje::spiceout::column $table $scale]
    set last [lindex $sweep end]
    set stop [dict get $declaration stop]
    switch -- [dict get $declaration kind] {
        dc - ac {
            set points [dict get $declaration points]
            set start [dict get $declaration start]
            if {[llength $sweep] != $points} {
                error "truncated sweep: $name.txt has [llength $sweep] rows, the deck declares $points points"
            }
            set step [expr {$points > 1 ? ($stop - $start) / ($points - 1) : 0.0}]
            set tolerance [expr {1e-9 * (abs($stop) + abs($step))}]
            if {abs([lindex $sweep 0] - $start) > $tolerance} {
                error "truncated sweep: $name.txt starts at [lindex $sweep 0], the deck declares start=$start"
            }
            if {abs($last - $stop) > $tolerance} {
                error "truncated sweep: $name.txt ends at $last, the deck declares stop=$stop"
            }
        }
        tran {
            if {$last < $stop - 1e-9 * abs($stop)} {
                error "truncated sweep: $name.txt ends at $last s, before its stop time $stop s"
            }
        }
    }
}

# results
proc kopje::pool::commit {id} {
    variable jobs
    set job [dict get $jobs $id]
    set key [dict get $job key]
    set folder [dict get $job folder]
    set cache [file join [setting root] cache]
    set entry [file join $cache $key]

    # Build the entry beside its final place and rename it in, so an
    # interrupted run never leaves a partial entry under its key.
    set partial [file join $cache ".partial-$key-[pid]-$id"]
    if {[catch {
        file delete -force $partial
        file mkdir $partial
        file copy [file join $folder deck.sp] [file join $folder run.log] $partial
        dict for {name path} [dict get $job tables] {
            file copy $path $partial
        }
        write_file [file join $partial result.tcl] "[dict create label [dict get $job label] \
            methods [dict get $job methods] temp [dict get $job temp] \
            seconds [dict get $job seconds] tables [dict keys [dict get $job tables]]]\n"

        # Another process may have put the same entry in place first. Tcl
        # moves a folder into an existing one of the target name, so a lost
        # race leaves our copy inside the entry, where it is removed.
        if {[file exists $entry]} {
            file delete -force $partial
        } else {
            file rename $partial $entry
            file delete -force [file join $entry [file tail $partial]]
        }
    } reason]} {
        file delete -force $partial
        error $reason
    }

    set paths [dict create]
    foreach name [dict keys [dict get $job tables]] {
        dict set paths $name [file join $entry $name.txt]
    }
    file delete -force $folder
    dict set jobs $id status ok
    dict set jobs $id entry $entry
    dict set jobs $id tables $paths
    dict set jobs $id log [file join $entry run.log]
    progress $id
}

proc kopje::pool::failed {id reason} {
    variable jobs
    set folder [dict get $jobs $id folder]
    set failed [file join [setting root] runs failed [file tail $folder]]
    if {[catch {file rename $folder $failed}]} {
        set failed $folder
    }
    set log [file join $failed run.log]
    set label [dict get $jobs $id label]
    dict set jobs $id status error
    dict set jobs $id folder $failed
    dict set jobs $id tables {}
    dict set jobs $id log $log
    dict set jobs $id message "$label: $reason (log $log)"
    progress $id
}

proc kopje::pool::progress {id} {
    variable jobs
    if {![setting progress]} return
    set job [dict get $jobs $id]
    set methods [dict get $job methods]
    puts [format "pool: %s %s, %s, %.1f s%s" [dict get $job label] [dict get $job status] \
        [expr {[llength $methods] ? [join $methods /] : "no method"}] [dict get $job seconds] \
        [expr {[dict get $job cached] ? ", cached" : ""}]]
    flush stdout
}

# Wait for every queued run, or for the listed jobs only while the rest
# go on in the background.
proc kopje::pool::wait {args} {
    variable active
    variable queue
    variable jobs
    if {[llength $args]} {
        foreach id $args {
            if {![dict exists $jobs $id]} {
                error "pool: no job $id"
            }
        }
        while 1 {
            set open 0
            foreach id $args {
                if {[dict get $jobs $id status] ni {ok error}} {
                    set open 1
                }
            }
            if {!$open} return
            vwait ::kopje::pool::tick
        }
    }
    while {$active > 0 || [llength $queue]} {
        vwait ::kopje::pool::tick
    }
}

proc kopje::pool::result {id} {
    variable jobs
    if {![dict exists $jobs $id]} {
        error "pool: no job $id"
    }
    set job [dict get $jobs $id]
    if {[dict get $job status] ni {ok error}} {
        error "pool: job $id ([dict get $job label]) has not finished, call kopje::pool::wait first"
    }
    set result [dict create]
    foreach name {status message label key entry tables methods cached log seconds} {
        dict set result $name [dict get $job $name]
    }
    return $result
}

proc kopje::pool::run {text args} {
    set id [submit $text {*}$args]
    wait
    set result [result $id]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    return $result
}

# whether runs are queued or running, and under which root
proc kopje::pool::busy {} {
    variable active
    variable queue
    return [expr {$active > 0 || [llength $queue] > 0}]
}

proc kopje::pool::root {} {
    variable settings
    if {![dict exists $settings root]} {
        return ""
    }
    return [dict get $settings root]
}

# Running jobs with their folders. The pid is that of ngspice itself,
# so a signal to it stops the run.
proc kopje::pool::running {} {
    variable jobs
    set found [dict create]
    dict for {id job} $jobs {
        if {[dict get $job status] eq "running"} {
            dict set found $id [dict create pid [dict get $job pid] folder [dict get $job folder]]
        }
    }
    return $found
}
