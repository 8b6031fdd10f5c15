# Magic rejects this: a layer it does not know
load sec_bad -silent
box values 0 0 1um 1um
paint unobtainium
