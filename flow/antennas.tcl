# A net that still breaks the antenna rule after detailed routing sends the router through pin access
# and routing once more, so diodes are added here against a ratio 15% below the rule.
repair_antennas -iterations 5 -ratio_margin 15
check_placement -verbose
