# Skedl

Dual-rail precharged (domino) standard cells for SKY130, row-compatible with `sky130_fd_sc_hd`.

On a fresh machine (with the kit at `$PDK_ROOT/$PDK`, default `/opt/pdk/sky130A`):

```
make        # builds the whole library into build/
make test   # runs every check
```
