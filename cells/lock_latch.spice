* ==============================================================================
* lock_latch.spice   CML flip-flops sampling ref on the VCO edges
* ==============================================================================
.subckt lock_latch vdd vss nbias en d_p d_n clk_p clk_n q_p q_n f_p f_n

* Enable inverter
XMenp     en_b       en         vdd        vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMenn     en_b       en         vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------
* The clock pairs sit under the data pairs, so their gates are moved
* 0.2 V below ref's level to keep both stacked pairs out of triode.
XRSKP     clk_p      clks_p     vss  sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm, 0.2 V shift at 10 uA
XCSKP      clks_p     clk_p      sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF passes 0.8 of the swing
XMSKP     clks_p     nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 10 uA
XRSKN     clk_n      clks_n     vss  sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm, 0.2 V shift at 10 uA
XCSKN      clks_n     clk_n      sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF passes 0.8 of the swing
XMSKN     clks_n     nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 10 uA

* ------------------------------------------------------------------------------
* Rising-edge flip-flop
* ------------------------------------------------------------------------------
* Master, transparent while clk is low
XMMQt     mq_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMMQc1    mq_track   clks_n     mq_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMMQc2    mq_hold    clks_p     mq_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMMQc1
XMMQd1    mq_n       d_p        mq_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMMQd2    mq_p       d_n        mq_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMMQd1
XMMQx1    mq_n       mq_p       mq_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMMQx2    mq_p       mq_n       mq_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMMQx1
XMMQsp    mq_top_p   en_b       vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMMQsn    mq_top_n   en_b       vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMMQsp
XRMQp     mq_top_p   mq_p       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRMQn     mq_top_n   mq_n       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRMQp
XMMQrp    mq_p       en_b       vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ pulls to vss in reset
XMMQrn    mq_n       en_b       vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matches XMMQrp
XMMQo     mq_p       nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 uA bias towards 0

* Slave
XMSQt     sq_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMSQc1    sq_track   clks_p     sq_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMSQc2    sq_hold    clks_n     sq_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMSQc1
XMSQd1    q_n        mq_p       sq_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMSQd2    q_p        mq_n       sq_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMSQd1
XMSQx1    q_n        q_p        sq_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMSQx2    q_p        q_n        sq_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMSQx1
XMSQsp    sq_top_p   en_b       vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMSQsn    sq_top_n   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMSQsp
XRSQp     sq_top_p   q_p        vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRSQn     sq_top_n   q_n        vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRSQp
XMSQrp    q_p        en_b       vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ pulls to vss in reset
XMSQrn    q_n        vss        vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matches XMSQrp
XMSQo     q_p        nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 uA bias towards 0

* ------------------------------------------------------------------------------
* Falling-edge flip-flop
* ------------------------------------------------------------------------------
* Master, transparent while clk is high
XMMFt     mf_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMMFc1    mf_track   clks_p     mf_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMMFc2    mf_hold    clks_n     mf_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMMFc1
XMMFd1    mf_n       d_p        mf_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMMFd2    mf_p       d_n        mf_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMMFd1
XMMFx1    mf_n       mf_p       mf_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMMFx2    mf_p       mf_n       mf_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMMFx1
XMMFsp    mf_top_p   en_b       vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMMFsn    mf_top_n   en_b       vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMMFsp
XRMFp     mf_top_p   mf_p       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRMFn     mf_top_n   mf_n       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRMFp
XMMFrp    mf_p       en_b       vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ pulls to vss in reset
XMMFrn    mf_n       en_b       vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matches XMMFrp
XMMFo     mf_p       nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 uA bias towards 0

* Slave
XMSFt     sf_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMSFc1    sf_track   clks_n     sf_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMSFc2    sf_hold    clks_p     sf_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMSFc1
XMSFd1    f_n        mf_p       sf_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMSFd2    f_p        mf_n       sf_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMSFd1
XMSFx1    f_n        f_p        sf_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMSFx2    f_p        f_n        sf_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMSFx1
XMSFsp    sf_top_p   en_b       vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMSFsn    sf_top_n   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMSFsp
XRSFp     sf_top_p   f_p        vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRSFn     sf_top_n   f_n        vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRSFp
XMSFrp    f_p        en_b       vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ pulls to vss in reset
XMSFrn    f_n        vss        vss        vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matches XMSFrp
XMSFo     f_p        nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 uA bias towards 0

* ------------------------------------------------------------------------------
* Dummy loads
* ------------------------------------------------------------------------------
* ref must see the clock side's load and clk the data side's, to keep
* the detector's static phase error down. ref drives a copy of the level
* shift and four clock pairs, and clk drives two data pairs.
XRSDP     d_p        ds_p       vss  sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm, 0.2 V shift at 10 uA
XCSDP      ds_p       d_p        sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF passes 0.8 of the swing
XMSDP     ds_p       nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 10 uA
XRSDN     d_n        ds_n       vss  sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm, 0.2 V shift at 10 uA
XCSDN      ds_n       d_n        sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF passes 0.8 of the swing
XMSDN     ds_n       nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 10 uA

* Data pairs on clk, clocked by ref
XMDAt     da_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMDAc1    da_track   ds_n       da_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMDAc2    da_hold    ds_p       da_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDAc1
XMDAd1    da_n       clk_p      da_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMDAd2    da_p       clk_n      da_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDAd1
XMDAx1    da_n       da_p       da_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMDAx2    da_p       da_n       da_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDAx1
XMDAsp    da_top_p   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMDAsn    da_top_n   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMDAsp
XRDAp     da_top_p   da_p       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRDAn     da_top_n   da_n       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRDAp

* Data pairs on clk, opposite phase
XMDBt     db_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMDBc1    db_track   ds_p       db_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMDBc2    db_hold    ds_n       db_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDBc1
XMDBd1    db_n       clk_p      db_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMDBd2    db_p       clk_n      db_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDBd1
XMDBx1    db_n       db_p       db_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMDBx2    db_p       db_n       db_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDBx1
XMDBsp    db_top_p   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMDBsn    db_top_n   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMDBsp
XRDBp     db_top_p   db_p       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRDBn     db_top_n   db_n       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRDBp

* Clock pairs only, data held
XMDCt     dc_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMDCc1    dc_track   ds_n       dc_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMDCc2    dc_hold    ds_p       dc_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDCc1
XMDCd1    dc_n       vdd        dc_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMDCd2    dc_p       vdd        dc_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDCd1
XMDCx1    dc_n       dc_p       dc_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMDCx2    dc_p       dc_n       dc_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDCx1
XMDCsp    dc_top_p   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMDCsn    dc_top_n   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMDCsp
XRDCp     dc_top_p   dc_p       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRDCn     dc_top_n   dc_n       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRDCp

* Clock pairs only, opposite phase
XMDDt     dd_tail    nbias      vss        vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 40 uA at 10 uA/um
XMDDc1    dd_track   ds_p       dd_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers 40 uA in 0.25 V
XMDDc2    dd_hold    ds_n       dd_tail    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDDc1
XMDDd1    dd_n       vdd        dd_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ switches fully on 0.3 V
XMDDd2    dd_p       vdd        dd_track   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDDd1
XMDDx1    dd_n       dd_p       dd_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ loop gain about 4
XMDDx2    dd_p       dd_n       dd_hold    vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches XMDDx1
XMDDsp    dd_top_p   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 0.5 kohm on
XMDDsn    dd_top_n   vss        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XMDDsp
XRDDp     dd_top_p   dd_p       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 kohm, 0.4 V swing
XRDDn     dd_top_n   dd_n       vss  sky130_fd_pr__res_high_po w=0.35 l=9.1  $ matches XRDDp

.ends
