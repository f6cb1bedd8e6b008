"""Macro blocks around the core, for command benches"""

# Buffer, DAC, divider and kit inverters, wired as in iglrefcal_analog
PERIPHERY = """xamp vdd 0 vcore fb vref cmpin cal cal_b iptat iztc_amp dacp dacn 0 vdd iglrefcal_amp
xdac vdd 0 iztc_dac cal cal_b t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dacp dacn iglrefcal_dac
xdivider vref fb 0 vs5 vs4 vs3 vs2 vs1 vs0 vsb5 vsb4 vsb3 vsb2 vsb1 vsb0 iglrefcal_divider
xread cmpin 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1
xcalb cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_1
xtb5 t5 0 0 vdd vdd tb5 sky130_fd_sc_hd__inv_1
xtb4 t4 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_1
xtb3 t3 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_1
xtb2 t2 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_1
xtb1 t1 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_1
xtb0 t0 0 0 vdd vdd tb0 sky130_fd_sc_hd__inv_1
xvsb5 vs5 0 0 vdd vdd vsb5 sky130_fd_sc_hd__inv_1
xvsb4 vs4 0 0 vdd vdd vsb4 sky130_fd_sc_hd__inv_1
xvsb3 vs3 0 0 vdd vdd vsb3 sky130_fd_sc_hd__inv_1
xvsb2 vs2 0 0 vdd vdd vsb2 sky130_fd_sc_hd__inv_1
xvsb1 vs1 0 0 vdd vdd vsb1 sky130_fd_sc_hd__inv_1
xvsb0 vs0 0 0 vdd vdd vsb0 sky130_fd_sc_hd__inv_1
ccmp cmp 0 2f
"""

# Trim select at code 100000
SELECT_MIDSCALE = """rvs5 vs5 vdd 1k
rvs4 vs4 0 1k
rvs3 vs3 0 1k
rvs2 vs2 0 1k
rvs1 vs1 0 1k
rvs0 vs0 0 1k
"""
