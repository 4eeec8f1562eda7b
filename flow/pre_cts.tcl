# Keep the gate that carries cclk. repair_clock_inverters would replace it by one clone for each
# register and leave the generated clock on a deleted pin, which crashes the tree builder.
foreach source [get_property [get_clocks cclk] sources] {
  set_dont_touch [get_cells -of_objects $source]
}
