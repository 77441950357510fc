* initial guess for the whole monitor's operating point
* the filter loop has a second, saturated solution, so newton must start near the right one
.option itl1=2000
.nodeset v(xmonitor.x)=0.9 v(xmonitor.y)=0.9 v(vout)=0.9 v(xmonitor.vt)=0.9 v(xmonitor.inp)=0.9 v(xmonitor.inn)=0.9
+ v(xmonitor.vcasn)=0.32 v(xmonitor.vcasn1)=0.32 v(xmonitor.vcasp)=0.75
+ v(xmonitor.xcore.xgm1.tp)=1.01 v(xmonitor.xcore.xgm1.tr)=1.01 v(xmonitor.xcore.xgm1.sp)=0.22 v(xmonitor.xcore.xgm1.sr)=0.22 v(xmonitor.xcore.xgm1.np)=0.185 v(xmonitor.xcore.xgm1.nr)=0.185
+ v(xmonitor.xcore.xgm1.pgate)={vdd-0.6} v(xmonitor.xcore.xgm1.qp)={vdd-0.32} v(xmonitor.xcore.xgm1.hp)={vdd-0.32}
+ v(xmonitor.xcore.xgm2.tp)=1.01 v(xmonitor.xcore.xgm2.tr)=1.01 v(xmonitor.xcore.xgm2.sp)=0.22 v(xmonitor.xcore.xgm2.sr)=0.22 v(xmonitor.xcore.xgm2.np)=0.185 v(xmonitor.xcore.xgm2.nr)=0.185
+ v(xmonitor.xcore.xgm2.pgate)={vdd-0.6} v(xmonitor.xcore.xgm2.qp)={vdd-0.32} v(xmonitor.xcore.xgm2.hp)={vdd-0.32}
+ v(xmonitor.xcore.xgm3.tp)=1.01 v(xmonitor.xcore.xgm3.tr)=1.01 v(xmonitor.xcore.xgm3.sp)=0.22 v(xmonitor.xcore.xgm3.sr)=0.22 v(xmonitor.xcore.xgm3.np)=0.185 v(xmonitor.xcore.xgm3.nr)=0.185
+ v(xmonitor.xcore.xgm3.pgate)={vdd-0.6} v(xmonitor.xcore.xgm3.qp)={vdd-0.32} v(xmonitor.xcore.xgm3.hp)={vdd-0.32}
+ v(xmonitor.xcore.xgm4.tp)=1.01 v(xmonitor.xcore.xgm4.tr)=1.01 v(xmonitor.xcore.xgm4.sp)=0.22 v(xmonitor.xcore.xgm4.sr)=0.22 v(xmonitor.xcore.xgm4.np)=0.185 v(xmonitor.xcore.xgm4.nr)=0.185
+ v(xmonitor.xcore.xgm4.pgate)={vdd-0.6} v(xmonitor.xcore.xgm4.qp)={vdd-0.32} v(xmonitor.xcore.xgm4.hp)={vdd-0.32}
