* Leakage loads of the switch benches

* Island stand-in on the virtual rails: the 16-stage chain, the group of
* four, and two inverters in place of the latch. The inverters' inputs are
* tied apart, so the load has one DC solution and no metastable state.
.subckt switch_island VVDD VVSS VPB VNB
xchain1 VVSS VVDD VVSS VNB VPB VVDD chain1 icdr_nand2_1
xchain2 chain1 VVDD VVSS VNB VPB VVDD chain2 icdr_nand2_1
xchain3 chain2 VVDD VVSS VNB VPB VVDD chain3 icdr_nand2_1
xchain4 chain3 VVDD VVSS VNB VPB VVDD chain4 icdr_nand2_1
xchain5 chain4 VVDD VVSS VNB VPB VVDD chain5 icdr_nand2_1
xchain6 chain5 VVDD VVSS VNB VPB VVDD chain6 icdr_nand2_1
xchain7 chain6 VVDD VVSS VNB VPB VVDD chain7 icdr_nand2_1
xchain8 chain7 VVDD VVSS VNB VPB VVDD chain8 icdr_nand2_1
xchain9 chain8 VVDD VVSS VNB VPB VVDD chain9 icdr_nand2_1
xchain10 chain9 VVDD VVSS VNB VPB VVDD chain10 icdr_nand2_1
xchain11 chain10 VVDD VVSS VNB VPB VVDD chain11 icdr_nand2_1
xchain12 chain11 VVDD VVSS VNB VPB VVDD chain12 icdr_nand2_1
xchain13 chain12 VVDD VVSS VNB VPB VVDD chain13 icdr_nand2_1
xchain14 chain13 VVDD VVSS VNB VPB VVDD chain14 icdr_nand2_1
xchain15 chain14 VVDD VVSS VNB VPB VVDD chain15 icdr_nand2_1
xchain16 chain15 VVDD VVSS VNB VPB VVDD chain16 icdr_nand2_1
xgroup1 VVDD VVDD VVSS VNB VPB VVDD group1 icdr_nand2_1
xgroup2 VVDD VVDD VVSS VNB VPB VVDD group2 icdr_nand2_1
xgroup3 VVDD VVDD VVSS VNB VPB VVDD group3 icdr_nand2_1
xgroup4 VVDD VVDD VVSS VNB VPB VVDD group4 icdr_nand2_1
xhold1 VVDD VVSS VNB VPB VVDD hold1 icdr_inv_1
xhold0 VVSS VVSS VNB VPB VVDD hold0 icdr_inv_1
.ends switch_island

* Rated load on true rails: the group of four, one gate in each input
* state. Inputs come from HIGH, so only the rails' current is on VPWR.
.subckt switch_rated_load HIGH VPWR VSS
xstate00 VSS VSS VSS VSS VPWR VPWR state00 icdr_nand2_1
xstate01 VSS HIGH VSS VSS VPWR VPWR state01 icdr_nand2_1
xstate10 HIGH VSS VSS VSS VPWR VPWR state10 icdr_nand2_1
xstate11 HIGH HIGH VSS VSS VPWR VPWR state11 icdr_nand2_1
.ends switch_rated_load
