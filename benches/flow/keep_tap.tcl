set_dont_touch [get_cells divider_tap]
