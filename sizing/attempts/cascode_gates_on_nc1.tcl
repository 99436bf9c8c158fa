# Attempt of the sizing study: the chosen design without the capacitor on nc1 and with Rz 2/33
set dda_sizes {
    topology {quad pmos shifter two bypass a quad_cascode diode load cascode_degenerated compensation indirect bias mirror}
    vcm 0.9
    ibias 10e-6
    bias_diode {device nmos w 10 l 4}
    bias_mirror {device nmos w 10 l 4}
    bias_pdiode {device pmos w 4 l 2}
    cascode_source {device pmos w 4 l 2}
    cascode_diode1 {device nmos w 10 l 1}
    cascode_diode2 {device nmos w 20 l 1}
    tail {device pmos w 40 l 2}
    quad {device pmos w 48 l 3}
    follower_a {device pmos w 200 l 4}
    follower_a_source {device pmos w 4 l 10}
    follower_c {device pmos w 17 l 10}
    follower_c_source {device pmos w 4 l 10}
    bypass_a {device cmim w 29.5 l 29.5}
    quad_cascode {device pmos w 40 l 0.5}
    mirror {device nmos w 139.2 l 3.5}
    mirror_cascode {device nmos w 40 l 1}
    degeneration {device rppd w 4 l 30.5}
    stage2 {device nmos w 10 l 0.5}
    stage2_load {device pmos w 60 l 2}
    cc {device cmim w 22.5 l 22.5}
    rz {device rppd w 2 l 33}
}
