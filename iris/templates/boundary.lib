/* {{ banner }} */
library ({{ library }}) {
{% for name, value in attributes %}  {{ name }}{{ value }};
{% endfor %}{% for name, entries in conditions %}  operating_conditions ({{ name }}) {
{% for key, value in entries %}    {{ key }} : {{ value }};
{% endfor %}  }
{% endfor %}{% if default_conditions %}  default_operating_conditions : {{ default_conditions }};
{% endif %}{% for template in templates %}  lu_table_template ({{ template.name }}) {
{% for variable in template.variables %}    variable_{{ loop.index }} : {{ variable }};
{% endfor %}{% for index in template.indexes %}    index_{{ loop.index }} ("{{ index }}");
{% endfor %}  }
{% endfor %}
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
{% for timing in pin.timings %}      timing () {
        related_pin : "{{ timing.related }}";
        timing_type : {{ timing.timing_type }};
        timing_sense : {{ timing.timing_sense }};
{% for table in timing.tables %}        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
          index_2 ("{{ table.index_2 }}");
          values ( \
{% for row in table.rows %}            "{{ row }}"{% if not loop.last %}, \{% else %} \{% endif %}
{% endfor %}          );
        }
{% endfor %}      }
{% endfor %}    }
{% endfor %}{% for name in cell.internal %}    pin ({{ name }}) {
      direction : internal;
      internal_node : "{{ name }}";
    }
{% endfor %}{% for group in cell.groups %}    {{ group.kind }} ({{ group.state }}) {
{% for key, value in group.attributes %}      {{ key }} : {{ value }};
{% endfor %}    }
{% endfor %}  }
}
