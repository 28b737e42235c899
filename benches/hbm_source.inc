* PATCH HBM source

* 100 pF at the charge voltage, 1.5 kOhm
* 8.9 uH rather than the usual 7.5 uH gives the specified 10 ns rise into a short, because
* the 150 ns decay runs during the rise.
.subckt hbm_source OUT RETURN charge_v=2000
CHBM CHARGE RETURN 100p ic={charge_v}
LHBM CHARGE SERIES 8.9u
RHBM SERIES OUT 1.5k
.ends hbm_source
