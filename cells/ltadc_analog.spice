* Analog top of the lagless two-step ADC

.subckt ltadc_analog VDD VSS VINP VINN VREFP VREFN VCM IBIAS
+ RST TRK UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 AUX CKC TRKH FRST FZ F5 F4 F3 F2 F1 F0 CKF SPD
+ CMPC CMPF

* coarse DACs; only B flips its auxiliary unit
XCA VINP VINN VREFP VREFN VCM AP AN TRK RST UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 VSS VDD VSS
+ ltadc_cdac
XCB VINP VINN VREFP VREFN VCM BP BN TRK RST UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 AUX VDD VSS
+ ltadc_cdac

* The top plates fall as the input rises, so the comparator and the amplifiers take AN as
* their positive input.
XCMPC AN AP CKC CMPC CMPCN VDD VSS ltadc_cmp_coarse
XDUMMY BN BP VDD VSS ltadc_cmp_dummy

* residue amplifiers, hold and rails
XCORE AN AP BN BP RAP RAN RBP RBN TRKH SPD IBIAS PBIAS PCAS PFOL VDD VSS ltadc_core
XBIAS IBIAS SPD PBIAS PCAS PFOL VDD VSS ltadc_bias

* fine search
XFDAC RAP RAN RBP RBN VCM FP FN FRST FZ F5 F4 F3 F2 F1 F0 VDD VSS ltadc_fdac
XCMPF FP FN CKF CMPF CMPFN VDD VSS ltadc_cmp_fine

* Estimated wire loads of the routes between blocks. The core is drawn, and its own wiring on the
* CDAC top plates (about 210 fF) and on the rails (about 130 fF) comes from its extraction, so
* these stand only for the top-level routes to the CDACs, the comparator and the fine DAC.
CWAP AP VSS 40f
CWAN AN VSS 40f
CWBP BP VSS 40f
CWBN BN VSS 40f
CWRAP RAP VSS 20f
CWRAN RAN VSS 20f
CWRBP RBP VSS 20f
CWRBN RBN VSS 20f
CWFP FP VSS 15f
CWFN FN VSS 15f
CWCMPC CMPC VSS 5f
CWCMPF CMPF VSS 5f
.ends ltadc_analog
