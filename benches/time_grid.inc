* time-step grid after each CLK edge, written by benches/time_grid.py
* breakpoints every 0.5 ns from 0 to 30 ns after each rising edge, every 0.5 ns from 0 to 8 ns after each falling edge, every 1 ns from 35 to 75 ns after each falling edge
vgrid grid 0 pwl(
+ 0n 0
+ 0.5n 0
+ 1n 0
+ 1.5n 0
+ 2n 0
+ 2.5n 0
+ 3n 0
+ 3.5n 0
+ 4n 0
+ 4.5n 0
+ 5n 0
+ 5.5n 0
+ 6n 0
+ 6.5n 0
+ 7n 0
+ 7.5n 0
+ 8n 0
+ 8.5n 0
+ 9n 0
+ 9.5n 0
+ 10n 0
+ 10.5n 0
+ 11n 0
+ 11.5n 0
+ 12n 0
+ 12.5n 0
+ 13n 0
+ 13.5n 0
+ 14n 0
+ 14.5n 0
+ 15n 0
+ 15.5n 0
+ 16n 0
+ 16.5n 0
+ 17n 0
+ 17.5n 0
+ 18n 0
+ 18.5n 0
+ 19n 0
+ 19.5n 0
+ 20n 0
+ 20.5n 0
+ 21n 0
+ 21.5n 0
+ 22n 0
+ 22.5n 0
+ 23n 0
+ 23.5n 0
+ 24n 0
+ 24.5n 0
+ 25n 0
+ 25.5n 0
+ 26n 0
+ 26.5n 0
+ 27n 0
+ 27.5n 0
+ 28n 0
+ 28.5n 0
+ 29n 0
+ 29.5n 0
+ 30n 0
+ {0.5 / fclk + 0} 0
+ {0.5 / fclk + 5e-10} 0
+ {0.5 / fclk + 1e-09} 0
+ {0.5 / fclk + 1.5e-09} 0
+ {0.5 / fclk + 2e-09} 0
+ {0.5 / fclk + 2.5e-09} 0
+ {0.5 / fclk + 3e-09} 0
+ {0.5 / fclk + 3.5e-09} 0
+ {0.5 / fclk + 4e-09} 0
+ {0.5 / fclk + 4.5e-09} 0
+ {0.5 / fclk + 5e-09} 0
+ {0.5 / fclk + 5.5e-09} 0
+ {0.5 / fclk + 6e-09} 0
+ {0.5 / fclk + 6.5e-09} 0
+ {0.5 / fclk + 7e-09} 0
+ {0.5 / fclk + 7.5e-09} 0
+ {0.5 / fclk + 8e-09} 0
+ {0.5 / fclk + 3.5e-08} 0
+ {0.5 / fclk + 3.6e-08} 0
+ {0.5 / fclk + 3.7e-08} 0
+ {0.5 / fclk + 3.8e-08} 0
+ {0.5 / fclk + 3.9e-08} 0
+ {0.5 / fclk + 4e-08} 0
+ {0.5 / fclk + 4.1e-08} 0
+ {0.5 / fclk + 4.2e-08} 0
+ {0.5 / fclk + 4.3e-08} 0
+ {0.5 / fclk + 4.4e-08} 0
+ {0.5 / fclk + 4.5e-08} 0
+ {0.5 / fclk + 4.6e-08} 0
+ {0.5 / fclk + 4.7e-08} 0
+ {0.5 / fclk + 4.8e-08} 0
+ {0.5 / fclk + 4.9e-08} 0
+ {0.5 / fclk + 5e-08} 0
+ {0.5 / fclk + 5.1e-08} 0
+ {0.5 / fclk + 5.2e-08} 0
+ {0.5 / fclk + 5.3e-08} 0
+ {0.5 / fclk + 5.4e-08} 0
+ {0.5 / fclk + 5.5e-08} 0
+ {0.5 / fclk + 5.6e-08} 0
+ {0.5 / fclk + 5.7e-08} 0
+ {0.5 / fclk + 5.8e-08} 0
+ {0.5 / fclk + 5.9e-08} 0
+ {0.5 / fclk + 6e-08} 0
+ {0.5 / fclk + 6.1e-08} 0
+ {0.5 / fclk + 6.2e-08} 0
+ {0.5 / fclk + 6.3e-08} 0
+ {0.5 / fclk + 6.4e-08} 0
+ {0.5 / fclk + 6.5e-08} 0
+ {0.5 / fclk + 6.6e-08} 0
+ {0.5 / fclk + 6.7e-08} 0
+ {0.5 / fclk + 6.8e-08} 0
+ {0.5 / fclk + 6.9e-08} 0
+ {0.5 / fclk + 7e-08} 0
+ {0.5 / fclk + 7.1e-08} 0
+ {0.5 / fclk + 7.2e-08} 0
+ {0.5 / fclk + 7.3e-08} 0
+ {0.5 / fclk + 7.4e-08} 0
+ {0.5 / fclk + 7.5e-08} 0
+ {1 / fclk} 0
+ ) r=0 td={clk_delay}
rgrid grid 0 1k
