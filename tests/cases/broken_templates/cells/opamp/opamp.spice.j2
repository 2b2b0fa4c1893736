* opamp.spice.j2 : schematic template with an unclosed loop, for the render tests
.subckt {{ design.cell }} {{ design.ports | join(' ') }}
{% for device in design.devices %}
x{{ device.name }} {{ device.nodes | join(' ') }} {{ device.model }}
.ends {{ design.cell }}
