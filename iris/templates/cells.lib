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
{% for cell in cells %}  cell ({{ cell.name }}) {
    area : {{ cell.area }};
{% for key, value in cell.attributes %}    {{ key }} : {{ value }};
{% endfor %}    pg_pin (VDD) {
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
{% endif %}{% for key, value in pin.attributes %}      {{ key }} : {{ value }};
{% endfor %}      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : {{ pin.capacitance }};
      rise_capacitance : {{ pin.rise }};
      rise_capacitance_range ({{ pin.rise_range[0] }}, {{ pin.rise_range[1] }});
      fall_capacitance : {{ pin.fall }};
      fall_capacitance_range ({{ pin.fall_range[0] }}, {{ pin.fall_range[1] }});
{% if pin.receiver %}      receiver_capacitance () {
{% for table in pin.receiver.tables %}        {{ table.name }} ({{ pin.receiver.template }}) {
          index_1 ("{{ pin.receiver.index_1 }}");
          values ("{{ table.row }}");
        }
{% endfor %}      }
{% endif %}{% for timing in pin.timings %}      timing () {
        related_pin : "{{ timing.related }}";
        timing_type : {{ timing.timing_type }};
{% if timing.when %}        when : "{{ timing.when }}";
{% endif %}{% for table in timing.tables %}        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
{% if table.index_2 %}          index_2 ("{{ table.index_2 }}");
{% endif %}          values ( \
{% for row in table.rows %}            "{{ row }}"{% if not loop.last %}, \{% else %} \{% endif %}
{% endfor %}          );
        }
{% endfor %}      }
{% endfor %}    }
{% endfor %}{% for pin in cell.outputs %}    pin ({{ pin.name }}) {
      direction : output;
{% for key, value in pin.attributes %}      {{ key }} : {{ value }};
{% endfor %}      {{ pin.kind }} : "{{ pin.function }}";
      related_power_pin : VDD;
      related_ground_pin : VSS;
{% for timing in pin.timings %}      timing () {
        related_pin : "{{ timing.related }}";
        timing_type : {{ timing.timing_type }};
        timing_sense : {{ timing.timing_sense }};
{% if timing.when %}        when : "{{ timing.when }}";
{% endif %}{% for table in timing.tables %}        {{ table.name }} ({{ table.template }}) {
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
{% endfor %}{% if cell.group %}    {{ cell.group }} ({{ cell.state }}) {
{% for key, value in cell.group_attributes %}      {{ key }} : {{ value }};
{% endfor %}    }
{% endif %}  }
{% endfor %}}
