# Clock switches of the cells on each clock net of the lane, counted from the flattened lane
CELL_LOADS = [
    "* Final stage, five latches and two muxes on ckf",
    "Nfinalp 0 ckfp 0 0 nmos_sram l=21n nfin=340",
    "Nfinaln 0 ckfn 0 0 nmos_sram l=21n nfin=310",
    "* The two 4:2 cells on ck42, SRAM latch switches with their dummies and RVT mux switches",
    "Nser42p 0 ck42p 0 0 nmos_sram l=21n nfin=112",
    "Nser42n 0 ck42n 0 0 nmos_sram l=21n nfin=112",
    "Nmux42p 0 ck42p 0 0 nmos_rvt l=21n nfin=12",
    "Nmux42n 0 ck42n 0 0 nmos_rvt l=21n nfin=12",
    "* The 8:4 cells on ck84 and the 16:8 cells on ck168, RVT latch switches with their dummies and SRAM mux switches",
    "Nser84p 0 ck84p 0 0 nmos_rvt l=21n nfin=40",
    "Nser84muxp 0 ck84p 0 0 nmos_sram l=21n nfin=8",
    "Nser84n 0 ck84n 0 0 nmos_rvt l=21n nfin=40",
    "Nser84muxn 0 ck84n 0 0 nmos_sram l=21n nfin=8",
    "Nser168p 0 ck168p 0 0 nmos_rvt l=21n nfin=40",
    "Nser168muxp 0 ck168p 0 0 nmos_sram l=21n nfin=8",
    "Nser168n 0 ck168n 0 0 nmos_rvt l=21n nfin=40",
    "Nser168muxn 0 ck168n 0 0 nmos_sram l=21n nfin=8",
]


def devices(lines):
    """Device lines of a deck's text, comments and blank lines left out."""
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
