* lumped centre-tapped transformer, primary on the drains, secondary on the gates
.subckt transformer primaryp primaryn primarytap secondaryp secondaryn secondarytap

* primary, 2.0 nH differential, q 15 at 2.44 GHz
lprimaryp primaryp primaryp_loss 1.0n
rprimaryp primaryp_loss primarytap 1.022
lprimaryn primarytap primaryn_loss 1.0n
rprimaryn primaryn_loss primaryn 1.022

* secondary, 1.6 nH differential, q 15 at 2.44 GHz
lsecondaryp secondaryp secondaryp_loss 0.8n
rsecondaryp secondaryp_loss secondarytap 0.818
lsecondaryn secondarytap secondaryn_loss 0.8n
rsecondaryn secondaryn_loss secondaryn 0.818

* coupling of each half to its opposite half, dots on the p ends
kp lprimaryp lsecondaryp 0.75
kn lprimaryn lsecondaryn 0.75
.ends transformer
