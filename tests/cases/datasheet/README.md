Made by hand: every file under this folder is a made-up project and run for the datasheet tests, not a real run.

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
