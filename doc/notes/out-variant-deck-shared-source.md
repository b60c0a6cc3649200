# Shared stand-in in a sizing deck

A scratch deck that put eight mux and lane buffer sizings side by side first fed them all from one stand-in phase and one enable inverter. The stand-in then carried eight gate loads, and its duty error read -21 ps at cold ss against +5 ps in the gate bench, and the kit inv_1 that drove all the enables sagged to 1.4 V. Every sizing was judged on wrong inputs.

Each sizing now has its own stand-in phase (clkinv_4 and clkinv_8 from a shared pulse source) and its own enable inverter of the size that the enable latch has. The reference sizing then agrees with the gate bench within 2 ps of lane duty cycle at the fast hot crossing.
