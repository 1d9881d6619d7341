# Tiny

## Logic

The logic has these ports.

| Port | Direction | Meaning |
|---|---|---|
| `ckdiv` | in | divided clock |

### Registers

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | `COMMAND` | W | 0 | bit 0 starts the bring-up |

## Model

| Not | Ports |
|---|---|
| a | b |
