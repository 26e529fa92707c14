# A net that still breaks the antenna rule after detailed routing sends the router through pin access
# and routing once more, so diodes are added here against a ratio 15% below the rule. Jumpers are
# not used, because the detailed router need not keep a layer change that global routing chose.
repair_antennas -diode_only -iterations 5 -ratio_margin 15
check_placement -verbose
