* Time grid for one trigger edge, written by benches/time_grid.py
* Breakpoints every 5 ps from 150 to 550 ps after the edge at delay + 5 ns
.subckt grid_window P delay=0
Vgrid P 0 pwl(0 0 5.15n 0 5.155n 1 5.16n 0 5.165n 1 5.17n 0 5.175n 1 5.18n 0 5.185n 1 5.19n 0 5.195n 1 5.2n 0
+ 5.205n 1 5.21n 0 5.215n 1 5.22n 0 5.225n 1 5.23n 0 5.235n 1 5.24n 0 5.245n 1 5.25n 0 5.255n 1 5.26n 0
+ 5.265n 1 5.27n 0 5.275n 1 5.28n 0 5.285n 1 5.29n 0 5.295n 1 5.3n 0 5.305n 1 5.31n 0 5.315n 1 5.32n 0 5.325n 1
+ 5.33n 0 5.335n 1 5.34n 0 5.345n 1 5.35n 0 5.355n 1 5.36n 0 5.365n 1 5.37n 0 5.375n 1 5.38n 0 5.385n 1 5.39n 0
+ 5.395n 1 5.4n 0 5.405n 1 5.41n 0 5.415n 1 5.42n 0 5.425n 1 5.43n 0 5.435n 1 5.44n 0 5.445n 1 5.45n 0 5.455n 1
+ 5.46n 0 5.465n 1 5.47n 0 5.475n 1 5.48n 0 5.485n 1 5.49n 0 5.495n 1 5.5n 0 5.505n 1 5.51n 0 5.515n 1 5.52n 0
+ 5.525n 1 5.53n 0 5.535n 1 5.54n 0 5.545n 1 5.55n 0) td={delay}
Rgrid P 0 1k
.ends
