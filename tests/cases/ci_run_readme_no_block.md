# gosmatch

## Set-up

From a fresh clone, run make and then make test.

## Cells

```
make cells CELLS="gm_inv_x1"
```
