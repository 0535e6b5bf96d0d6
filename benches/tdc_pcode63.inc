* tdc_pcode63.inc: PCODE = 63 (111111), the highest pump code: the 10 ps setting
VP5 p5 0 {vdd}
VP4 p4 0 {vdd}
VP3 p3 0 {vdd}
VP2 p2 0 {vdd}
VP1 p1 0 {vdd}
VP0 p0 0 {vdd}
