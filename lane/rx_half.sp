* rx_half: one half of a lane's receiver after its summer: the data slicer and the error
* slicer, each with its threshold DAC, and the half's 1:4 deserialiser. Wiring only.
* The data slicer's threshold DAC is thr_trim (trim only), the error slicer's is thr_dac
* (trim and level).
*
* Ports
*   sum_p/n     this half's summer output       ck   this half's sampling clock
*   ck400 ck200 from the lane's divider
*   dt5..dt0    data slicer trim                et5..et0  error slicer trim
*   l7..l0 ls   error slicer level and its sign
*   d db        data decision (to the other half's DFE tap)
*   e           error decision             q3..q0 qe   deserialised word and error bit
.subckt rx_half sum_p sum_n ck ck400 ck200 dt5 dt4 dt3 dt2 dt1 dt0 et5 et4 et3 et2 et1 et0
+ l7 l6 l5 l4 l3 l2 l1 l0 ls d db e q3 q2 q1 q0 qe vdd vss
vi_slc vdd vdd_slc 0
vi_des vdd vdd_des 0
xthd dt5 dt4 dt3 dt2 dt1 dt0 thd_p thd_n vdd_slc vss thr_trim
xsld sum_p sum_n thd_p thd_n ck d db vdd_slc vss slicer
xthe et5 et4 et3 et2 et1 et0 l7 l6 l5 l4 l3 l2 l1 l0 ls the_p the_n vdd_slc vss thr_dac
xsle sum_p sum_n the_p the_n ck e eb vdd_slc vss slicer
xdes d e ck ck400 ck200 q3 q2 q1 q0 qe vdd_des vss deser4
.ends rx_half
