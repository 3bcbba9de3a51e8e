# Core power grid
# The platform grid needs a TopMetal2 ring and a 75.6 um strap pitch, which a block this small cannot hold.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# Metal1 rails, TopMetal1 straps as block pins
# The 5.16 um left between strap pairs is kept for a VDDT strap (1.8 um wide, 1.64 um TopMetal1 spacing).
define_pdn_grid -name core_grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core_grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core_grid -layer TopMetal1 -width 1.80 -spacing 1.80 -pitch 10.56 -offset 2.00
add_pdn_connect -grid core_grid -layers {Metal1 TopMetal1}
