# Tank buffer bias divider draws current in standby

**What failed.** With en low the tank buffer still drew 23 uA at ss 125 C.

**Cause.** The rppd divider that biases the AC-coupled input gates ran from vdd to vss whatever the state of en.

**Fix.** An NMOS switch driven by en was placed at the foot of the divider, so the divider carries no current in standby and the gates float up to vdd through the upper resistor.

**Shown by.** An operating point of the tank buffer at ss 125 C with en low and its reference current off.
