* start with the common-mode loop settled
* The SC CMFB keeps about 0.6 of its error each cycle, and its settled voltage moves with the corner
* and the mismatch draw, so a typed .ic costs some fifteen cycles. Until 0.1 ns these bench switches
* hold CMFB at the replica node CMS and the outputs at VCM, which puts on C3 and C4 the charge of
* the settled loop (VCM - CMS, as on C5 and C6); then they open for good.
vsstart start 0 pwl(0 {dvdd} 0.1n {dvdd} 0.2n 0)
ecms cms_copy 0 xdut.xota.cms 0 1
sstartc xdut.cmfb cms_copy start 0 swstart
sstartp voutp vcm start 0 swstart
sstartn voutn vcm start 0 swstart
.model swstart sw vt={dvdd/2} vh=0.05 ron=10 roff=1e15
