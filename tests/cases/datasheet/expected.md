| jitter | integrated rms jitter | 491.1 fs | 675.4 fs | 384.2 fs | ≤ 1500 fs | met | model |
| phase_margin at -40 °C | phase margin | 63.93° | 67.7° | 62.57° | ≥ 55° | met | model |
| phase_margin at 125 °C | phase margin | 63.84° | 66.23° | 62.73° | ≥ 55° | met | model |
| supply_dj | supply ripple jitter | 5.391 ps | 9.087 ps | 3.628 ps | ≤ 8 ps | missed at slow, listed | model |
| logic_route | router violations |  |  |  | ≤ 0 | not built yet | routed layout |
| supply_dj | 9.09 ps at slow against 8 |
| logic_route | the logic's flow is not built yet |
