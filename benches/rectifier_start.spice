* rectifier start near its settled point
* The including deck sets vdd_start. The pump offsets start built up, because their 50 fF nodes would
* otherwise take most of a short run to charge.
.ic v(vdd)={vdd_start} v(xcore.rect_mid1)={vdd_start/3} v(xcore.rect_mid2)={2*vdd_start/3}
+ v(xcore.xrect.bn1)=0.55 v(xcore.xrect.bn2)={vdd_start/3+0.55} v(xcore.xrect.bn3)={2*vdd_start/3+0.55}
+ v(xcore.xrect.bp1)={vdd_start/3-0.65} v(xcore.xrect.bp2)={2*vdd_start/3-0.65} v(xcore.xrect.bp3)={vdd_start-0.65}
+ v(xcore.xrect.gn_p1)=0.55 v(xcore.xrect.gn_n1)=0.55 v(xcore.xrect.gp_p1)={vdd_start/3-0.65} v(xcore.xrect.gp_n1)={vdd_start/3-0.65}
+ v(xcore.xrect.gn_p2)={vdd_start/3+0.55} v(xcore.xrect.gn_n2)={vdd_start/3+0.55} v(xcore.xrect.gp_p2)={2*vdd_start/3-0.65} v(xcore.xrect.gp_n2)={2*vdd_start/3-0.65}
+ v(xcore.xrect.gn_p3)={2*vdd_start/3+0.55} v(xcore.xrect.gn_n3)={2*vdd_start/3+0.55} v(xcore.xrect.gp_p3)={vdd_start-0.65} v(xcore.xrect.gp_n3)={vdd_start-0.65}
