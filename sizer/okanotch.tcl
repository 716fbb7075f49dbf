package require Tcl 8.6

namespace eval okanotch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# kit and ngspice set-up
proc okanotch::kit {{name ihp-sg13g2}} {
    global env
    if {$name ne "ihp-sg13g2"} {
        error "kit $name is not supported: okanotch works on ihp-sg13g2 only"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the kit ihp-sg13g2 is looked up under it"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no kit ihp-sg13g2 under PDK_ROOT ($env(PDK_ROOT))"
    }
    return $kit
}

# SPICE number with an optional scale suffix, nothing after it
proc okanotch::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a SPICE number: \"$text\""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value*[dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# finite decimal number, refusing the nan, inf and hex that string is double takes
proc okanotch::finite {text} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) < 1e300}
}

# name value pairs over their defaults, unknown names refused
proc okanotch::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option \"$name\" (options are [join [dict keys $defaults] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

# whole files
proc okanotch::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc okanotch::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

foreach part {main ngspice inductor target fastcap extract layout characterise tables benchmark notch predict study lna cancel choice trap gain budget} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide okanotch 0.1
