* dll_pdlogic: Table-1 filter; add = p1first & !p2first & en, rmv = p2first & !p1first & en (1-1 and 0-0 give no action)
.subckt dll_pdlogic p1 p2 en add rmv vdd vss
xi1 p1 p1b vdd vss dll_inv
xi2 p2 p2b vdd vss dll_inv
xa p1 p2b en add vdd vss dll_and3
xr p2 p1b en rmv vdd vss dll_and3
.ends
