* tdc_pcode4.inc: PCODE = 4 (000100), the 100 ps setting: the highest code
* whose LSB is at least 100 ps at every corner (fast_hot sets it)
VP5 p5 0 0
VP4 p4 0 0
VP3 p3 0 0
VP2 p2 0 {vdd}
VP1 p1 0 0
VP0 p0 0 0
