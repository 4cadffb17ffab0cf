* rectifier start near its settled point
* The including deck sets vdd_start, and vdd_start=0 starts every node from cold. Otherwise the pump
* biases and the gate couplers start charged, because the couplers charge through 200 kOhm for about a
* microsecond. The deck also sets bias_n and bias_p, the n gates' bias above their cell's bottom and the
* p gates' bias below its top (0.55 and 0.65 V settle at tt).
.param start_bn={vdd_start > 0 ? bias_n : 0} start_bp={vdd_start > 0 ? bias_p : 0}
.ic v(vdd)={vdd_start} v(xcore.rect_mid1)={vdd_start/3} v(xcore.rect_mid2)={2*vdd_start/3}
+ v(xcore.xrect.bn1)={start_bn} v(xcore.xrect.bn2)={vdd_start/3+start_bn} v(xcore.xrect.bn3)={2*vdd_start/3+start_bn}
+ v(xcore.xrect.bp1)={vdd_start/3-start_bp} v(xcore.xrect.bp2)={2*vdd_start/3-start_bp} v(xcore.xrect.bp3)={vdd_start-start_bp}
+ v(xcore.xrect.gn_p1)={start_bn} v(xcore.xrect.gn_n1)={start_bn} v(xcore.xrect.gp_p1)={vdd_start/3-start_bp} v(xcore.xrect.gp_n1)={vdd_start/3-start_bp}
+ v(xcore.xrect.gn_p2)={vdd_start/3+start_bn} v(xcore.xrect.gn_n2)={vdd_start/3+start_bn} v(xcore.xrect.gp_p2)={2*vdd_start/3-start_bp} v(xcore.xrect.gp_n2)={2*vdd_start/3-start_bp}
+ v(xcore.xrect.gn_p3)={2*vdd_start/3+start_bn} v(xcore.xrect.gn_n3)={2*vdd_start/3+start_bn} v(xcore.xrect.gp_p3)={vdd_start-start_bp} v(xcore.xrect.gp_n3)={vdd_start-start_bp}
