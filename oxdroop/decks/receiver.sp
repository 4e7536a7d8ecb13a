* PLAYBACK RECEIVER
* The extracted receiver on the driver's output, its own output loaded.
{include}
.param cload_receiver=2e-14
X_RECEIVER {ports} {cell}
C_RECEIVER {output} 0 {{cload_receiver}}
