* ============================================================================
* fixture.spice    Supply, pins, core and port of every bench
* ============================================================================

* The deck drives trigger_source and enable_source and sets the other pin
* levels as .param.

* Supply
Vsupply    supply          0            {vdd}
Rsupply    supply          vdd          {supply_ohm}

* Pins
Rtrigger   trigger_source  trigger      {source_ohm}
Renable    enable_source   enable       {source_ohm}
Vrange     range_source    0            {range_level}
Rrange     range_source    range        {source_ohm}
Vring      ring_source     0            {ring_tune_level}
Rring      ring_source     ring_tune    {tune_ohm}
Vglitch    glitch_source   0            {glitch_tune_level}
Rglitch    glitch_source   glitch_tune  {tune_ohm}

* Core and port
Xcore      trigger enable range ring_tune glitch_tune rf_out vdd 0 outgap
Xport      rf_out 0 port_network

.options method=gear reltol=1e-4
