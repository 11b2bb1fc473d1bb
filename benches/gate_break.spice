* BREAK AT THE GATES
* Included by the open-loop decks, whose top level brings the core gate pins out as gp and gn and
* the Ri/Rf junctions as sp and sn. The gates take their bias from the junctions through 1 TH and
* their AC drive through 1 TF, so the drains keep 2 pF and Rf + Ri while the loop is open above a
* fraction of a hertz.
lbias_p sp gp 1t
lbias_n sn gn 1t
cdrive_p gp drive_p 1t
cdrive_n gn drive_n 1t
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
