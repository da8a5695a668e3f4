/* {{ banner }} */
library ({{ library }}) {
{% for name, value in attributes %}  {{ name }}{{ value }};
{% endfor %}{% for name, entries in conditions %}  operating_conditions ({{ name }}) {
{% for key, value in entries %}    {{ key }} : {{ value }};
{% endfor %}  }
{% endfor %}{% if default_conditions %}  default_operating_conditions : {{ default_conditions }};
{% endif %}
  cell ({{ cell.name }}) {
    area : {{ cell.area }};
    cell_leakage_power : {{ cell.leakage }};
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
{% for pin in cell.inputs %}    pin ({{ pin.name }}) {
      direction : input;
{% if pin.clock %}      clock : true;
{% endif %}      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : {{ pin.capacitance }};
      rise_capacitance : {{ pin.rise }};
      fall_capacitance : {{ pin.fall }};
{% if pin.max_transition %}      max_transition : {{ pin.max_transition }};
{% endif %}    }
{% endfor %}{% for pin in cell.outputs %}    pin ({{ pin.name }}) {
      direction : output;
      {{ pin.kind }} : "{{ pin.function }}";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
{% endfor %}{% for name in cell.internal %}    pin ({{ name }}) {
      direction : internal;
      internal_node : "{{ name }}";
    }
{% endfor %}{% for group in cell.groups %}    {{ group.kind }} ({{ group.state }}) {
{% for key, value in group.attributes %}      {{ key }} : {{ value }};
{% endfor %}    }
{% endfor %}  }
}
