* CLOCK
* 50 MHz, 9 ns phases and 1 ns gaps at mid swing, 200 ps edges, 50 ohm drivers
vphi1 phi1s 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 8.8n 20n)
vphi2 phi2s 0 pulse(0 {vdd} 10.5n 0.2n 0.2n 8.8n 20n)
rphi1 phi1s phi1 50
rphi2 phi2s phi2 50
