namespace eval okanotch::budget {
    variable cell uwb_lna

    # band edges in GHz, each with its figure tag and its sample of the ac sweep
    variable edges {
        3.1 {tag 3g1 sample 300}
        4.75 {tag 4g75 sample 465}
        6.1 {tag 6g1 sample 600}
        10.6 {tag 10g6 sample 1050}
    }

    # volts that a source of 1 V emf behind 50 ohm delivers into a matched 50 ohm port
    variable available 0.5

    # greatest difference in dB between the cascade's last NF and the NF of the total noise
    variable closure 0.01

    # the subcircuit's ports, which a chain may not name
    variable ports {RFIN RFOUT VDD VSS}

    # greatest distance in Hz between a printed frequency and its band edge
    variable slack 1.0
}

# corner lines, the cell and the ports of a deck
proc okanotch::budget::Circuit {title cellfile corner load} {
    variable cell
    okanotch::lna::corner $corner
    list [okanotch::study::Header $title $corner] \
        [okanotch::lna::text $cellfile] \
        "Xdut RFIN RFOUT VDD VSS $cell" \
        "Vsupply VDD 0 {vdd}" \
        "Vground VSS 0 dc 0" \
        "Vsource src 0 dc 0 ac 1" \
        "Rsource src RFIN 50" \
        $load
}

# a value of a figures dict, finite and not negative
proc okanotch::budget::Magnitude {figures name what} {
    if {![dict exists $figures $name]} {
        error "the log holds no $what ($name)"
    }
    set value [dict get $figures $name]
    if {![okanotch::finite $value]} {
        error "the log gives $what as '$value', which is not a finite number"
    }
    set value [expr {double($value)}]
    if {$value < 0} {
        error "the log gives $what as $value, and a magnitude cannot be negative"
    }
    return $value
}

# inner nodes of a chain, RFOUT after them
proc okanotch::budget::Chain {chain} {
    variable ports
    if {[catch {llength $chain}]} {
        error "the chain is not a list of node names"
    }
    foreach node $chain {
        if {![regexp {^[A-Za-z0-9_]+$} $node]} {
            error "the chain's node '$node' is not a plain node name"
        }
        if {[string toupper $node] in $ports} {
            error "the chain names the port $node: it takes inner nodes of the subcircuit and ends at RFOUT by itself"
        }
    }
    list {*}$chain RFOUT
}

proc okanotch::budget::Probe {node} {
    expr {$node eq "RFOUT" ? "v(RFOUT)" : "v(xdut.$node)"}
}

# stage gains from the node magnitudes of the gain deck's log
proc okanotch::budget::gains {log chain} {
    variable edges
    variable available
    variable slack
    set nodes [Chain $chain]
    set figures [okanotch::ngspice::figures $log]

    set result [dict create]
    dict for {edge spec} $edges {
        dict with spec {}
        set frequency [Magnitude $figures frequency_$tag "frequency of sample $sample"]
        if {abs($frequency - $edge*1e9) > $slack} {
            error "sample $sample of the ac sweep lies at $frequency Hz, not at $edge GHz"
        }

        # from the available source voltage to each node in turn
        set previous $available
        set from "the available source voltage"
        set stages [list]
        foreach node $nodes {
            set what "|[Probe $node]| at $edge GHz"
            set value [Magnitude $figures v_${node}_$tag $what]
            if {$value == 0} {
                error "$what is 0, so the gain from $from to $node is not finite"
            }
            lappend stages [expr {20*log10($value/$previous)}]
            set previous $value
            set from $node
        }
        set sum 0.0
        foreach stage $stages {
            set sum [expr {$sum + $stage}]
        }
        dict set result $edge [dict create stages $stages s21_db $sum]
    }
    return $result
}

# gain budget of a chain of inner nodes at the band edges
proc okanotch::budget::run {cellfile corner chain folder} {
    variable edges
    set nodes [Chain $chain]
    set lines [Circuit "uwb_lna gain budget" $cellfile $corner "Rload RFOUT 0 50"]

    lappend lines ".control" "op" "ac lin 1991 0.1g 20g"
    dict for {edge spec} $edges {
        dict with spec {}
        lappend lines "let frequency_$tag = real(frequency\[$sample\])" "echo frequency_$tag = \$&frequency_$tag"
    }
    foreach node $nodes {
        lappend lines "let magnitude = mag([Probe $node])"
        dict for {edge spec} $edges {
            dict with spec {}
            set name [string tolower v_${node}_$tag]
            lappend lines "let $name = magnitude\[$sample\]" "echo v_${node}_$tag = \$&$name"
        }
    }
    lappend lines ".endc" ".end"

    gains [okanotch::ngspice::run $folder [join $lines \n]] $chain
}

# the spectra of the noise deck's log, one dict of vectors per band edge
proc okanotch::budget::Spectra {log} {
    variable edges
    variable slack
    set spectra [dict create]
    set edge ""
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {[regexp {^frequency\M} $line]} {
            if {![regexp {^frequency = (\S+)$} $line -> value] || ![okanotch::finite $value]} {
                error "the noise log has a garbled line: $line"
            }
            set edge ""
            foreach candidate [dict keys $edges] {
                if {abs($value - $candidate*1e9) <= $slack} {
                    set edge $candidate
                }
            }
            if {$edge eq ""} {
                error "the noise log has a spectrum at $value Hz, which is no band edge"
            }
            if {[dict exists $spectra $edge]} {
                error "the noise log has two spectra at $edge GHz"
            }
            dict set spectra $edge [list]
            continue
        }
        if {![string match onoise_* $line]} {
            continue
        }
        if {![regexp {^onoise_(\S.*?) = (\S+)$} $line -> name value] || ![okanotch::finite $value] || $value < 0} {
            error "the noise log has a garbled line: $line"
        }
        if {$edge eq ""} {
            error "the noise log has an output noise line before any frequency: $line"
        }
        dict lappend spectra $edge $name [expr {double($value)}]
    }
    return $spectra
}

# device totals of one spectrum, their components left out
proc okanotch::budget::Devices {pairs edge} {
    set names [dict create]
    foreach {name value} $pairs {
        dict incr names $name
    }

    # ngspice writes each device's total as onoise_DEVICE and its parts as onoise_DEVICE_PART,
    # so a name whose stem up to any underscore is another vector's name is taken for a part. A
    # device named like another with a suffix would be lost that way, and the cascade's closure
    # on the total then fails.
    set devices [dict create]
    foreach {name value} $pairs {
        set part 0
        foreach index [lsearch -all [split $name {}] _] {
            if {$index > 0 && [dict exists $names [string range $name 0 $index-1]]} {
                set part 1
                break
            }
        }
        if {$part} continue
        if {[dict get $names $name] > 1} {
            error "the noise log at $edge GHz has the vector onoise_$name twice"
        }
        dict set devices $name $value
    }
    return $devices
}

# the instance of the subcircuit that a device belongs to, empty outside it
proc okanotch::budget::Instance {device} {
    set path [split $device .]
    if {[llength $path] < 4 || [lindex $path 1] ne "xdut" || ![string match x* [lindex $path 2]]} {
        return ""
    }
    string range [lindex $path 2] 1 end
}

proc okanotch::budget::Groups {groups} {
    if {[catch {dict size $groups}]} {
        error "the groups are not a dict of group names and instance lists"
    }
    set owners [dict create]
    dict for {group members} $groups {
        if {$group in {source other}} {
            error "the group name $group is reserved for the cascade"
        }
        if {[catch {llength $members} count] || $count == 0} {
            error "the group $group names no instances"
        }
        foreach member $members {
            if {![regexp {^[A-Za-z0-9_]+$} $member]} {
                error "the group $group names '$member', which is not an instance name"
            }
            set key [string tolower $member]
            if {[dict exists $owners $key]} {
                error "the instance $member is in both [dict get $owners $key] and $group"
            }
            dict set owners $key $group
        }
    }
    return $owners
}

# each group's rise of the noise factor and the cascade of NF at the band edges
proc okanotch::budget::cascade {log groups} {
    variable edges
    variable closure
    set owners [Groups $groups]
    set spectra [Spectra $log]

    set result [dict create]
    foreach edge [dict keys $edges] {
        if {![dict exists $spectra $edge]} {
            error "the noise log holds no spectrum at $edge GHz"
        }
        set devices [Devices [dict get $spectra $edge] $edge]
        foreach {name what} {spectrum "total onoise_spectrum" rsource "source contribution onoise_rsource"} {
            if {![dict exists $devices $name]} {
                error "the noise log at $edge GHz holds no $what"
            }
        }
        set source [expr {[dict get $devices rsource]**2}]
        if {$source == 0} {
            error "the source contribution onoise_rsource is 0 at $edge GHz, so no share can be formed"
        }
        set total [expr {[dict get $devices spectrum]**2}]
        dict unset devices spectrum
        dict unset devices rsource

        # output noise power of each group and of the instances that none names
        set powers [dict create]
        dict for {group members} $groups {
            dict set powers $group 0.0
        }
        dict set powers other 0.0
        set found [dict create]
        dict for {device value} $devices {
            set instance [Instance $device]
            set group other
            if {$instance ne "" && [dict exists $owners $instance]} {
                set group [dict get $owners $instance]
                dict set found $instance 1
            }
            dict set powers $group [expr {[dict get $powers $group] + $value*$value}]
        }
        dict for {instance group} $owners {
            if {![dict exists $found $instance]} {
                error "the noise log at $edge GHz has no vector of instance [lsearch -inline -nocase [dict get $groups $group] $instance] of group $group (nothing under xdut.x$instance)"
            }
        }

        # shares and the NF after the source and each group in order
        set shares [dict create]
        set cascade [dict create source 0.0]
        set factor 1.0
        dict for {group power} $powers {
            set share [expr {$power/$source}]
            dict set shares $group $share
            set factor [expr {$factor + $share}]
            dict set cascade $group [expr {10*log10($factor)}]
        }
        set figure [expr {10*log10($total/$source)}]
        if {abs([dict get $cascade other] - $figure) > $closure} {
            error [format "at %s GHz the contributions add up to NF = %.3f dB, but the total output noise gives %.3f dB" \
                $edge [dict get $cascade other] $figure]
        }
        dict set result $edge [dict create shares $shares cascade $cascade nf_db $figure]
    }
    return $result
}

# noise cascade of the groups of instances at the band edges
proc okanotch::budget::noise {cellfile corner groups folder} {
    variable edges
    Groups $groups
    set lines [Circuit "uwb_lna noise cascade" $cellfile $corner "Rload RFOUT 0 50 noisy=0"]

    # ngspice 45 gives zero noise for dtemp={16.85-temper} on an instance, so the corner
    # temperature is read from this source in the operating point and the source resistor altered
    lappend lines "Bthermometer celsius 0 V=temper" \
        ".control" "op" "let celsius = v(celsius)" "let shift = 16.85 - celsius" \
        "alter rsource dtemp = \$&shift" "echo celsius = \$&celsius"

    # Run one single-point noise analysis per edge and print all of its vectors. ngspice prints a
    # longer plot in columns whose titles it cuts to 15 characters, and a single-point run leaves
    # its spectra as the current plot, one name = value line each.
    foreach edge [dict keys $edges] {
        lappend lines "noise v(RFOUT) Vsource lin 1 ${edge}g ${edge}g 1" "print all"
    }
    lappend lines ".endc" ".end"

    cascade [okanotch::ngspice::run $folder [join $lines \n]] $groups
}
