namespace eval okanotch::predict {

    # first-cut devices of the traps, L and W in um
    variable devices {
        M1 {l 0.13 w 100 ng 10}
        M2 {l 0.13 w 400 ng 40}
    }
}
