* garbled case: a cell cut short
.subckt bias en irefcp ivco
Gcp irefcp vss en
