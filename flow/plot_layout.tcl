read_db build/flow/results/sky130hd/julion_sequencer/base/6_final.odb

# Supplies, fill and the cells' own shapes are hidden to keep the image small.
proc plot_layout {} {
  gui::fit
  foreach control {
    {Nets/Power} {Nets/Ground} {Instances/Physical/Fill cell}
    {Layers/li1} {Layers/mcon} {Misc/Detailed view} {Shape Types/Pins}
  } {
    gui::set_display_controls $control visible false
  }
  save_image -width 500 doc/sequencer_layout.png
}

gui::show plot_layout false
