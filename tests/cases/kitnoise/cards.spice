* two binned cards of a made-up device, in the kit's layout
.subckt  madeup_fet  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
+ swx_nrds = {100*nf/w+400}

Mmadeup_fet  d g s b madeup_model l = {l} w = {w} nrd = {nrd} nrs = {nrs} nf = {nf}

.model madeup_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 2E-5
+ wmax = 1.01E-3 version = 4.5
+ binunit = 2 rdsmod = 0 tnoimod = 1 epsrox = 3.9 toxe = 1E-8
+ wint = {2E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ vsat = 1E5 lvsat = -0.02 at = 1E4 lat = 0.01
+ rdsw = 600 rdswmin = 0 prwg = 0.05 wr = 1 prt = 0
+ tnom = 30 rnoib = 0.4 tnoib = 7E6 delta = 0.02

.model madeup_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 2E-5
+ wmax = 1.01E-3 version = 4.5
+ binunit = 2 rdsmod = 0 tnoimod = 1 epsrox = 3.9 toxe = 1E-8
+ wint = {2E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ vsat = 8E4 at = 0 rdsw = 600 prwg = 0 wr = 1 prt = 0 tnom = 30 rnoib = 0.4 tnoib = 7E6 delta = 0.01
.ends madeup_fet
