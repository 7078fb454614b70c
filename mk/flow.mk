.PHONY: ctrl_flow ctrl_netlist ctrl_delay_ratio

# CONTROLLER FLOW
# The kit's ORFS flow on rtl/sram_cal_ctrl.sv under build/ctrl_flow, with the four flow figures.
ctrl_flow:
	PYTHONPATH=python $(PYTHON) scripts/ctrl_flow.py

# The committed routed netlist is the flow's 6_final.v; the controller's SPICE is typed out from it.
ctrl_netlist:
	PYTHONPATH=python $(PYTHON) scripts/ctrl_flow.py --netlist flow/sram_cal_ctrl/sram_cal_ctrl_routed.v

# 0.8 V DELAY RATIO
# The routed critical path's cells on transistors at 0.8 V against the slow Liberty corner's
# conditions, and the slow corner's setup slack with its cell delays scaled by that ratio.
ctrl_delay_ratio: ctrl_flow
	PYTHONPATH=python $(PYTHON) scripts/ctrl_delay_ratio.py
