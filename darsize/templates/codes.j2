{#- selector settings of the block's code pins, for the benches' control blocks -#}
{% macro main(code) -%}
{% for bit in range(4) %}alter vsbm{{ bit }} dc = {{ (code // 2 ** bit) % 2 }}
{% endfor -%}
{%- endmacro %}
{% macro aux(code) -%}
{% if code is none -%}
alter vsauxen dc = 0
{% for bit in range(4) %}alter vsba{{ bit }} dc = 0
{% endfor -%}
{%- else -%}
alter vsauxen dc = 1
{% for bit in range(4) %}alter vsba{{ bit }} dc = {{ (code // 2 ** bit) % 2 }}
{% endfor -%}
{%- endif %}
{%- endmacro %}
